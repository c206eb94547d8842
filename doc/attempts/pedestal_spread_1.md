# Pedestal spread, attempt 1: both sensor bias currents halved

Rows: pedestal_3sigma, pedestal_mismatch_cold (least output within ±2 mV over 20 mismatch runs).

Change: Ib_p from 0.25 to 0.125 µA and Ib_n from 0.1 to 0.05 µA, so that the copy errors that the
1:10 mirror multiplies at IOUT shrink with them.

Result (schematic, 20 mismatch runs): σ of the least output 18 nA, but start-up 28 µs at tt
against 20 µs, the main loop unmeasurable at ff_hot, and common-mode sensitivity 4 % against
0.5 %. Not kept.
