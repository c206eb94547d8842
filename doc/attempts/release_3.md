# Release without dead time or overshoot, attempt 3: G held in the gate gap after release

Rows: wake_peak, burst_charge_pos, burst_charge_neg.

Change: the dda's output G held at VRET (inside the gate gap, where neither follower conducts)
after release, in three forms: by the power-down parking switches for the length of the release
pulse; with a 2.2 µs pulse; and by a separate 3 µs one-shot with stronger switches.

Result (schematic with rect_core extracted, wake stimulus at tt): the first form changed nothing.
The 2.2 µs pulse settled +100 / −100 mV in 4.6 / 7.0 µs but peaked at 2.2 / 1.8 and left the
bursts 1.9 % / 4.1 % short. The 3 µs park settled in 6.1 / 10.5 µs with peaks 2.1 / 2.5. Once G is
let go, sensor_p slews yp on Ib_p (0.25 µA into about 3.3 pF of gate, about 1.5 µs) while NF's
current steps, xt collapses and G winds up; the overshoot follows. Holding G does not reach the
slow lines, which set the dead time. Not kept.
