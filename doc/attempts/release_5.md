# Release without dead time or overshoot, attempt 5: G and X parked at VRET through the pulse

Rows: burst_charge_pos, burst_charge_neg, wake_peak.

Change: on top of the kept precharges (attempt 4), the dda's ib_dda_p line precharged as well,
and strong switches (NMOS 4/0.15, PMOS 8/0.15) joining G and X to VRET while the release pulse is
high, so that the dda comes up with its loop open and its output stage winds towards the side the
input asks for, while X is kept from the kick of pair B's gate-to-body capacitance when the tails
pull the sub-pairs' sources (and bodies) down by about 0.6 V.

Result (schematic with rect_core extracted, one release at +50 mV and one at −50 mV, tt): the
park holds only with both dda bias lines up and with X parked too; without the X switch, X fell to
0.49 V during the pulse and the −50 mV burst read 5.6 % short. With both: bursts 3.2 % (+50 mV)
and 4.0 % (−50 mV) short, peak 1.38 / 1.59, against 4.3 % and 3.8 %, peak 1.38 / 1.47 without
the park. After the park G crosses the gate gap at the dda's small-signal rate, about 0.3 V/µs
with 50 mV of error (the multi-tanh pairs are linear there by design), so G reaches PF's
conduction about 1.2 µs after the pulse, and the sensors' lines then take about 0.7 µs more.
The gain is within the corner spread and the switches draw current from VRET at each release.
Not kept.

Analysis: a 50 µs burst within ±2 % allows about 1 µs of equivalent dead time. The dda needs
about 0.5 µs to come up with every line precharged, and then G crosses half of its gate gap (0.35
to 0.55 V) at a rate set by the pair's transconductance times the error, about 0.3 V/µs at
±50 mV, and slower at smaller inputs. Meeting the rows needs a faster crossing of the gate gap
(for instance a dda whose output slews at its full tail current for errors above a few
millivolts) or a release that places G at its operating point before the output is let go. Both
change the dda's architecture.
