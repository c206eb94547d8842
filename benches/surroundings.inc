* CIRCUIT UNDER TEST
.include netlists/acarect.sp
.include netlists/bias.sp
.include netlists/dda.sp
.include netlists/rect_core.sp
.include netlists/core_support.sp
.include netlists/rret.sp
.include netlists/wires/acarect.sp
.include netlists/wires/bias.sp
.include netlists/wires/dda.sp
.include netlists/wires/rret.sp
xdut vdd 0 inp inn vret iref pd iout acarect

.include benches/fixture.inc
