# Release without dead time or overshoot, attempt 4: every slow line precharged to a replica

Rows: wake_peak, burst_charge_pos, burst_charge_neg.

Change (kept): while the release one-shot is high (0.8 µs at tt), the 1:1 gate line yp, sensor_n's
gate line yn, the cascode line vcp, rect_core's ibn and the dda's ib_dda_n are each joined through
an NMOS switch to a replica diode of their own generator or mirror, several times wider and fed
several times the current, so that each lands near its zero-signal level when the pulse ends. The
raw ibn pull-up of attempt 1 is gone.

Two levels were run for yn (schematic with rect_core extracted, tt, a copy of the burst bench's
stimulus with internal nodes saved):
- yn precharged with 5 to 6 µA (mid-range): bursts within 2.2 % at tt, but 6.5 to 8 pC more than
  the settled output at zero input, because the output sinks about 9 µA whenever the pulse ends:
  the ±50 mV bursts came out right only because that fixed charge filled their dead time. At
  ss_cold the −50 mV burst was 6.3 % short. Not kept.
- yn precharged with about 1 µA (zero-signal level, kept): 0.7 to 1.4 pC more than the settled
  output at zero input (against about 30 pC with attempt 1).

Result of the kept form: see the release rows in doc/characteristics.md and signoff/pending. The
remaining dead time is the dda's: when it is released its second stage comes up before the load
mirror's cascode line, G is thrown to about 0.1 V and back, then crosses the gate gap from VRET at
the dda's slew rate; at −50 mV G reaches PF's conduction about 2.5 µs after release. A burst's
charge within ±2 % needs the output's equivalent dead time under 1 µs. A precharge of the dda's
ib_dda_p line as well (tried at tt) moved the throw of G the other way: +50 mV bursts 0.4 % short,
−50 mV bursts 6.1 % short, peak 2.8. Reaching ±2 % at every corner needs G placed on the side of
its gate gap that the input asks for before the output is let go, which is a change of the dda's
release, not a size.
