# No sourcing at release, attempt 3: a weaker sensor_n wake-up aid

Rows: wake_no_source, startup_no_source.

Change: XBN at 0.42/2, 0.42/4 and 0.42/8 instead of 1/0.5, so that sensor_n's gate line comes up
more slowly and o1 couples less into IOUT.

Result (schematic, tt): least output −108, −101 and −86 nA, with the same wake-up time. Not kept.
