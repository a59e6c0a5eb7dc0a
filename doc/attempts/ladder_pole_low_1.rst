First ladder pole, attempt 1
============================

The first circuit's two-section RC ladder on the mixer load, with the buffer's input as the second section's load. Bench poles at tt, mixer from its schematic: first pole 0.87 GHz and second pole 1.49 GHz, against the 1.2 to 1.4 GHz window for both. A two-section RC ladder has real and distinct poles whose ratio cannot fall to the 1.17 that the window needs once the buffer's input capacitance loads the second section (the findings on the first circuit, F17). The sideband and swing rows were met with it, and it was kept.
