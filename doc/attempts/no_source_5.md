# No sourcing at release, attempt 5: the removal's bias line left to come up on its own

Rows: wake_no_source, startup_no_source.

Change: the release boost of rect_core's ibp line (XBIP, XBRP, XBSP) removed, so that the 10·Ib_n
removal, fed from ibp, comes up after the output mirror instead of with it; the output cascodes'
line vcn, which ibp also feeds, precharged instead to a replica diode during the release pulse.

Result (schematic with rect_core extracted, wake bench at tt): least output −452 nA, 20 to 33 ns
after release; wake-up at −100 mV 11.1 µs against 8.3 µs, and peak 2.6 times the final value.
The sourcing moved to the first tens of nanoseconds, while vcn is already up and the other lines
are not; its path in this form was not traced. Not kept.
