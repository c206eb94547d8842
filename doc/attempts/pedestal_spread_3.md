# Pedestal spread, attempt 3: Ib_p halved after the wake-up repair

Rows: pedestal_3sigma, pedestal_mismatch_cold.

Change: with the removal entering o1 and the wake-up aids in place, Ib_p from 0.25 to 0.125 µA.

Result (rect_core extracted, other blocks schematic, 20 mismatch runs at ss_cold): mean − 3σ
−6.1 nA (−13.5 nA without the change), but wake-up at +100 mV 15.4 µs at ss_cold (10.0 µs without).
Not kept. PF at W/L 50 instead of 100, which would give the shortfall 8 nA more room at ff_hot,
leaves G at 0.10 V at −100 mV and ss_cold (0.13 V now); not kept either.
