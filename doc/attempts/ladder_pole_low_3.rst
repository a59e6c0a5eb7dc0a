First ladder pole, attempt 3
============================

The mixer load halved to about 100 ohm with the ladder capacitor doubled, keeping the time constants while lowering the buffer's share of the second section. Bench poles at tt, mixer from its schematic: first pole 0.83 GHz and second pole 1.23 GHz, with the buffer pole at 1.36 GHz. It came closest, but it halves the mixer's conversion gain and with it the IF swing, so the first circuit's ladder was kept. The drawn mixer with the first circuit's ladder reads 0.95 and 1.35 GHz at tt (sign-off run, mixer extracted), which is the row's figure.
