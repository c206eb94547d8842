* CIRCUIT UNDER TEST
.include netlists/acarect.sp
.include netlists/bias.sp
.include netlists/dda.sp
.include netlists/rect_core.sp
.include netlists/core_support.sp
.include netlists/rtrim.sp
.include netlists/rref.sp
.include netlists/cmp.sp
.include netlists/wires/acarect.sp
.include netlists/wires/bias.sp
.include netlists/wires/dda.sp
.include netlists/wires/rtrim.sp
.include netlists/wires/rref.sp
xdut vdd 0 inp inn vret iref pd iout cal cmp trim5 trim4 trim3 trim2 trim1 trim0 acarect

.include benches/fixture.inc
