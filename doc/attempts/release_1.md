# Release without dead time or overshoot, attempt 1: a one-shot boost of the core's bias line

Rows: wake_peak, burst_charge_pos, burst_charge_neg (and wake_fast_pos, wake_fast_neg, which
this attempt met).

Change: the release one-shot of bias (0.8 µs at tt) pulls rect_core's ibn line up through a PMOS
in core_support while it is high, so that the Ib_p sink and the Ib_p removal, copies of ibn, slew
the 1:1 gate line yp and the cascode lines on several microamps instead of 0.25 µA. Two sizes were
run: W/L 4 (w 2, l 0.5) and W/L 0.5 (w 0.5, l 1, 10 to 16 µA over the corners).

Result (schematic with rect_core extracted, a copy of the wake bench with the internal nodes saved
and the burst bench): with W/L 4 the output peaked at 3.9 (+100 mV) and 3.3 (−100 mV) times its
final value, with a 39 µA spike when the pulse ended. With W/L 0.5 the peak was 1.97 / 2.1 at tt
and the burst charge −2.7 % / +2.9 % at tt, +3.0 % / +10.7 % at ss_cold and −5.6 % / +0.55 % at
ff_hot (+50 / −50 mV, short against the settled output), with the least output −175 nA. The boost
pulled yp past its level and the PMOS cascode line vcp to about 0 V; when the pulse ended, the
1:1 mirror delivered several microamps into xb, which sensor_n passed on ten times: the 25 µA
spike after each release, at any input, about 30 pC a burst at zero input. Not kept.
