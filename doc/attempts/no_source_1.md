# No sourcing at release, attempt 1: without sensor_n's wake-up aid

Rows: wake_no_source, startup_no_source (least output from release, or from the supply ramp, to
settled, at least −10 nA).

Change: XBN, the LVT aid that pulls sensor_n's loop node while its input is far from the hold
voltage, removed.

Result (schematic, tt): least output −50 nA instead of −225 nA, but wake-up at +100 mV 11 µs at tt
and 14 µs at ss_cold, against 7.8 and 10 µs with the aid. Not kept.
