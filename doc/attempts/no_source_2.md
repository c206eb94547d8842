# No sourcing at release, attempt 2: a diode clamp on o1

Rows: wake_no_source, startup_no_source.

Change: a diode-connected nfet from o1 (the output units' common drain, where the removal enters)
to VSS, 0.42/4 and then 0.42/1, so that o1 cannot rise to VDD while the output units are off and
has less to fall when sensor_n's gate line comes up.

Result (schematic, tt): o1 stops at 0.84 V instead of VDD, and the least output is −116 nA and
−131 nA. Not kept.
