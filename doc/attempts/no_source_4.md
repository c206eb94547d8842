# No sourcing at release, attempt 4: sensor_n's gate line brought up with the removal

Rows: wake_no_source, startup_no_source.

Change: during the release pulse, sensor_n's gate line yn joined to a replica diode fed 5 to 6 µA,
so that the ten output units sink more than the 10·Ib_n removal from the moment the output
cascodes' line vcn comes up, instead of yn rising on Ib_n (0.1 µA) alone.

Result (schematic with rect_core extracted, wake bench): least output −126 nA at tt, −114 nA at
ss_cold, −162 nA at ff_hot, against −163 / −145 / −138 nA with yn precharged to its zero-signal
level (the kept form). The sourcing falls only at tt and ss_cold, and the output then sinks about
9 µA as each release pulse ends, 6.5 to 8 pC a burst at zero input (doc/attempts/release_4.md).
Not kept.
