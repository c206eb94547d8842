# Release without dead time or overshoot, attempt 2: boosting the dda's own bias

Rows: wake_peak, burst_charge_pos, burst_charge_neg.

Change: on top of attempt 1, two more one-shot pull-ups, one on the dda's ibn line and one on its
ibp line, so that the dda's tails, folding sources and cascode lines come up within the pulse.

Result (schematic with rect_core extracted, wake and burst stimuli at tt): peak 5.9 times the
final value, burst charge −3.3 % / −11.3 % at +50 / −50 mV. The raw pull-ups overshoot the lines,
and the dda's output G swings to a rail at the pulse's end. Not kept.
