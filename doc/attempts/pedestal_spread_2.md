# Pedestal spread, attempt 2: larger Ib_n source, smaller NF, the largest shortfall

Rows: pedestal_3sigma, pedestal_mismatch_cold.

Change: the Ib_n source as two stacked pairs of 2/16 units (W·L 128 µm²), NF halved, and the
removal's shortfall raised to the most that keeps ff_hot's pedestal under 100 nA.

Result (schematic, 20 mismatch runs): σ 27 nA at tt and 33 nA at ss_cold, every run positive, mean
− 3σ +0.8 nA at tt and −23 nA at ss_cold. The remaining spread is the 1:1 mirror (17 nA) and the
1:10 ratio (19 nA), whose larger devices load the sensor loops that set wake-up. Kept as the
design; the ss_cold row stays unmet.
