First ladder pole, attempt 2
============================

The ladder capacitor doubled and the second resistor halved, to draw the two poles together. Bench poles at tt, mixer from its schematic: first pole 0.63 GHz and second pole 1.62 GHz, further apart than attempt 1, because the larger first capacitor lowered the first pole while the smaller second resistor raised the second. The change was reverted.
