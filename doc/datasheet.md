# acarect datasheet

acarect converts a bridge voltage of ±100 mV into a rectified sink current of 100 µS, 10 µA at full
scale, into a load held at 0.5 V: the integrator of a microcontroller's charge-balancing converter.
It runs from 1.71 to 1.98 V over −40 to 85 °C on SKY130, takes a 1 µA reference current and a 0.8 V
return voltage from the microcontroller, and is woken by firmware for short bursts. A six-bit
production trim sets the gain against those two references.

Unless a line says otherwise, figures come from the whole sign-off run of this revision
(`signoff run signoff/acarect.toml`), with rect_core from its extracted layout
(capacitance only) and bias, cmp, core_support, dda, rref and rtrim from their schematics with
estimated wire loads; each run's cells.spice names the cells it took from a layout. The wake and burst figures
come from the wake and burst benches of the same run. Model figures come from the model bench of
the same run: the Verilog-A model with parameters fitted to that corner's transistors.

## Pins

| pin | range | function |
|---|---|---|
| VDD, VSS | 1.71 … 1.98 V, 0 V | supply |
| INP, INN | common mode 0.85 … 1.0 V, Vid = V(INP) − V(INN) within ±100 mV | bridge input, gates only |
| VRET | 0.8 V | return of the gain resistor; carries Vid/Rg; the comparator's reference in calibration |
| IREF | 1 µA into the pin, about 0.1 V awake and 0.5 to 0.6 V in power-down, in power-down too | reference current; it times the release pulse, so it must be present while PD is high, and it sets the trimmed gain |
| PD | CMOS, high = power-down | power-down |
| IOUT | 0.5 V | sinks 10·\|Vid\|/Rg plus the pedestal |
| TRIM[5:0] | CMOS, static | gain code; Rg = 83.78 kΩ + code · 0.579 kΩ at the typical sheet; 28 gives 100 kΩ |
| CAL | CMOS, high = calibration | turns on the reference string, its IREF copy and the comparator; the main path keeps running |
| CMP | CMOS output | high while Rg is above VRET/(8·IREF); low in power-down and with CAL low |

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| supply | 1.71 V | 1.8 V | 1.98 V |
| temperature | −40 °C | 27 °C | 85 °C |
| bridge common mode | 0.85 V | 0.925 V | 1.0 V |
| bridge voltage Vid | −100 mV | | +100 mV |
| bridge source resistance, each leg | | 1 kΩ | |
| IOUT load voltage | | 0.5 V | |
| IOUT load capacitance (the integrator's) | | 10 pF | |

Only a 0.5 V load has been simulated; the output's compliance at other voltages is not characterised.

## Operation

The output follows

    IOUT = 10 · |Vid − Vos| / Rg + I0

with Rg the length of the res_high_po gain string between the internal node X and the tap that
TRIM selects. The loop holds X against that tap through a sense tree that carries no current, and
a force tree returns the current from the tap to VRET, so its switches' resistance does not count.
Both polarities use the same resistor, so the halves match to within the mirrors' errors. At a
fixed code the absolute gain follows the resistor: at code 28 about −9 % at ss_cold and +13 % at
ff_hot, where the kit's resistor corners are high and low. The gain trim below removes that; the
offset is not trimmed.

I0 comes from removing ten copies of sensor_n's quiescent current about 5 % short, below the output
cascodes, so the output is a sink at zero input. At ff_hot the followers NF and PF both carry a few
nanoamperes at Vid = 0, which adds about 32 nA to I0 there.

## Gain trim

The gain string is 83.78 kΩ from X to the first tap, then 63 steps of 0.579 kΩ, at the typical
sheet; every section is built from two res_high_po units of one width. The reference string rref
repeats each unit of the gain string eight times, its fixed section four short units short, so the
tap that TRIM selects there reads 8·IREF·(Rg − r/2) whatever the sheet and the temperature. In
calibration a cascoded copy of the IREF pin's current feeds rref, and the comparator cmp compares
that tap with VRET: CMP is high while Rg is above VRET/(8·IREF). The code with CMP low nearest the
top leaves Rg within half a step of VRET/(8·IREF), so the gain is 80·IREF/VRET, 100 µS, to within
the mirrors' errors. The IREF pin is regulated at about 0.1 V, where the 100 MΩ beside the bench's
source takes 0.1 % of the reference.

The test program, or firmware, runs a six-step search:

1. Apply the supply, VRET and IREF as in operation, PD low, CAL high and TRIM = 0, and wait 20 µs
   for the wake-up and for the reference string's copy of IREF, which settles in about 6 µs.
2. For each bit from TRIM[5] down to TRIM[0], set it, wait 10 µs and read CMP. CMP low keeps the
   bit, CMP high clears it. The comparator answers half a step of overdrive within 2.33 to
   2.43 µs at the three corners (cmp bench).
3. Store the code found, apply it to TRIM and set CAL low.

The trim bench (`trim` in signoff/acarect.toml, python/acarect/trim_bench.py) plays this search on
the transistors at each corner and in each of 20 mismatch runs, all in one transient so that a
mismatch run is one chip throughout, then sets CAL low and reads each half's transconductance as
the slope over ±25, ±50 and ±75 mV:

| corner | code found | Rg at that code | g₊ | g₋ | IREF pin | rref's current against the pin's | supply in CAL less awake |
|---|---|---|---|---|---|---|---|
| tt | 28 | 100.0 kΩ | 100.26 µS (+0.26 %) | 100.35 µS (+0.35 %) | 0.099 V | −0.13 % | 5.3 µA |
| ss_cold | 13 | 100.3 kΩ | 99.89 µS (−0.11 %) | 99.95 µS (−0.05 %) | 0.088 V | −0.13 % | 5.0 µA |
| ff_hot | 51 | 100.5 kΩ | 99.86 µS (−0.14 %) | 99.96 µS (−0.04 %) | 0.105 V | −0.14 % | 5.9 µA |

Rg at the code is read from the strings bench of the same run (the gain string alone, 64 codes,
steps of 0.58 / 0.64 / 0.51 % of 100 kΩ at tt / ss_cold / ff_hot, every step positive). The rows
trimmed_gain_pos and trimmed_gain_neg (±1 %), trim_range (code 1 to 62) and cal_current (8 µA) are
met at every corner. At the crossing corners (doc/crossings_trim.md) the trimmed gain stays
within 0.7 %, but at ss MOS with low resistors at −40 °C the search ends at code 63, the top of
the range.

Over 20 mismatch runs at tt the search finds codes 25 to 32, and each half's trimmed gain error
has |mean| + 3σ of 5.26 % (positive half) and 4.82 % (negative half), against the 3 % of the
rows trimmed_gain_mismatch_pos and trimmed_gain_mismatch_neg, which are listed as not met. The
trim corrects the gain resistor only; the 1:10 output mirror (both halves) and the 1:1 mirror
(positive half) keep their spread, and the copy of IREF for rref adds its own, σ 0.96 % (rref's
current against the pin's over the same runs). The output mirror's current gain is also 0.29 to
0.53 % high (10.029 at ss_cold to 10.053 at ff_hot) as a slope between 50 and 100 mV (function
bench), which the trim does not see.

Trimmed at 27 °C and used at another temperature, the gain follows the resistor: at tt it moves
by +2.80 % (positive half) and +2.78 % (negative half) at −40 °C, and by −3.03 % and −3.03 % at
85 °C (trim bench at tt: the code found at 27 °C kept and only the temperature changed, tt
transistors and passives).

## Electrical characteristics

Each locked row of the specification, over the corners (tt, ss_cold, ff_hot) and the 20-run
mismatch sets where the row has them; typ is the tt value. The project's own rows are in
doc/characteristics.md, at every corner.

<!-- characteristics: generated by python/acarect/datasheet.py (make datasheet); do not edit -->
| row | unit | min | typ | max | limit | run | view |
|---|---|---|---|---|---|---|---|
| nonlinearity_pos | %FS | 0.1596 | 0.195 | 0.3646 | ≤ 2 | tt, ss_cold, ff_hot | rect_core extracted, the rest schematic |
| nonlinearity_neg | %FS | 0.1235 | 0.132 | 0.2292 | ≤ 2 | tt, ss_cold, ff_hot | rect_core extracted, the rest schematic |
| slope_match | % | -0.09194 | -0.09194 | -0.06142 | ≥ -1.5 and ≤ 1.5 | tt, ss_cold, ff_hot | rect_core extracted, the rest schematic |
| slope_match_mismatch | % | -1.258 | -1.258 … 1.074 | 1.074 | ≥ -3 and ≤ 3 | 20 mismatch runs at tt | rect_core extracted, the rest schematic |
| offset | mV | -3.569 |  | 3.304 | ≥ -6 and ≤ 6 | mean less and plus 3sigma of 20 mismatch runs at tt | rect_core extracted, the rest schematic |
| out_plus_2mv | nA | 227.8 | 258.1 | 286.3 | ≥ 150 | tt, ss_cold, ff_hot | rect_core extracted, the rest schematic |
| out_minus_2mv | nA | 232.6 | 260.3 | 301.9 | ≥ 150 | tt, ss_cold, ff_hot | rect_core extracted, the rest schematic |
| function_typical | uA | 10.08 | 10.08 … 10.1 | 10.1 | ≥ 9.5 and ≤ 10.5 | tt | rect_core extracted, the rest schematic |
| function | A/A | 10.06 | 10.07 … 10.08 | 10.1 | ≥ 9.7 and ≤ 10.3 | tt, ss_cold, ff_hot | rect_core extracted, the rest schematic |
| wakeup | us | 4.041 | 4.041 … 4.591 | 5.722 | ≤ 20 | tt, ss_cold, ff_hot | rect_core extracted, the rest schematic |
| startup | us | 5.264 | 6.019 | 8.008 | ≤ 20 | tt, ss_cold, ff_hot | rect_core extracted, the rest schematic |
| supply_current | uA | 45.37 | 45.37 … 47.31 | 47.31 | ≤ 120 | tt | rect_core extracted, the rest schematic |
| powerdown_current | nA | 0.1602 | 0.2423 | 20.99 | ≤ 200 | tt, ss_cold, ff_hot | rect_core extracted, the rest schematic |
| pm_main_pos | deg | 64.28 | 70.04 | 70.04 | ≥ 50 | tt, ss_cold, ff_hot | rect_core extracted, the rest schematic |
| pm_main_neg | deg | 58.01 | 59.2 | 59.2 | ≥ 50 | tt, ss_cold, ff_hot | rect_core extracted, the rest schematic |
| pm_sensor_p | deg | 68.85 | 71.15 … 75.53 | 76.13 | ≥ 50 | tt, ss_cold, ff_hot | rect_core extracted, the rest schematic |
| pm_sensor_n | deg | 70.89 | 71.24 … 83.95 | 84.03 | ≥ 50 | tt, ss_cold, ff_hot | rect_core extracted, the rest schematic |
| model_agreement | % | 0.05426 | 0.05787 … 0.09529 | 0.1237 | ≤ 2 | tt, ss_cold, ff_hot | model, fitted to this corner's transistors |
| record_charge (stretch) | % | 0.6973 | 1.612 | 2.31 | ≤ 2 | tt, ss_cold, ff_hot | model, fitted to this corner's transistors |
| sine_mean (stretch) | uA | 6.428 | 6.428 | 6.428 | ≥ 6.3063 and ≤ 6.4337 | tt | rect_core extracted, the rest schematic |
| cm_sensitivity (stretch) | % | 0.1339 | 0.1471 … 0.1474 | 0.1715 | ≤ 0.5 | tt, ss_cold, ff_hot | rect_core extracted, the rest schematic |
<!-- end of characteristics -->

All of these are at the nominal code 28. Further figures of the same run:

| quantity | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|
| current gain, IOUT over the resistor's current at +100 / −100 mV | 10.08 / 10.07 | 10.07 / 10.06 | 10.10 / 10.07 | transistors |
| current gain as a slope between 50 and 100 mV, + / − | 10.034 / 10.031 | 10.029 / 10.023 | 10.053 / 10.051 | transistors |
| pedestal I0 at Vid = 0 | 71 nA | 60 nA | 98 nA | transistors |
| output at +2 / −2 mV | 258 / 260 nA | 228 / 233 nA | 286 / 302 nA | transistors |
| G settled at −100 / +100 mV, code 28 | 0.36 / 1.44 V | 0.13 / 1.49 V | 0.55 / 1.39 V | transistors |
| G at −100 mV, least over codes 28, 0 and 63 | 0.35 V | 0.12 V | 0.54 V | transistors |
| NF's Vds at +100 mV / PF's Vsd at −100 mV, least over the three codes | 0.46 / 0.34 V | 0.46 / 0.37 V | 0.59 / 0.31 V | transistors |
| force tree's drop at ±100 mV, most over the three codes | 1.45 mV | 2.58 mV | 1.07 mV | transistors |

Over 20 mismatch runs the least output within ±2 mV is 31 … 164 nA at tt and 21 … 171 nA at
ss_cold, positive in every run; its mean less 3σ is −4.6 nA at tt and −26.9 nA at ss_cold, which
is on the pending list. The 20 draws are not the previous revision's: the trim's devices take
draws of their own, so every later device draws anew. With a
pedestal spread of this size, a part whose removal exceeds its copy of the quiescent current clips
at zero near zero input instead of sourcing, which gives it a dead zone of a few tenths of a
millivolt. I0 adds to the mean of a rectified signal: for a 1 kHz, 100 mV sine the mean output
is 6.427 µA at tt, 0.9 % above 10 µA · 2/π.

![Transfer and its error at three corners](transfer.png)

## Power-down and wake-up

PD high stops every bias current of the block; what remains is leakage, and the reference pin's
1 µA, which the release one-shot needs (below). The supply current in power-down is 21.0 nA at
ff_hot and below 0.25 nA at the other corners, and the block draws 1.4 nA or less from VRET.

At ff_hot about 20.4 of the 21.0 nA is subthreshold leakage of the dda's two folding cascodes XMc1 and
XMc2 (LVT, 32/2): in power-down the folding sources stay on, so f1 and f2 sit at VDD, the
cascodes' gate line nbpc is clamped to VDD (Vgs = 0), and d1 and o1 are clamped to VSS, so each
cascode holds the whole supply and leaks about 10 nA from VDD through the folding source into its
clamp. Every other device leaks 0.08 nA or less (scratch wake runs of the revision before the
trim at ff_hot, schematic with rect_core extracted, with the current of every device saved); the
trim's trees, inverters and comparator add about 0.3 nA (wake bench at ff_hot, 21.0 against
20.7 nA). Right after power-down entry the supply current decays as the dda's input pairs charge
their common-source nodes and isolated p-wells in weak inversion, about 0.35 pC divided by the time
since entry: at tt 37 nA after 10 µs, 6.8 nA after 50 µs, 1.7 nA after 200 µs, 0.45 nA after
1 ms, about 12 pC in all (a scratch run at tt holding power-down for 3 ms). Standard-Vt folding
cascodes cut the ff_hot figure to 0.37 nA but leave the folding sources 0.23 V of Vsd at
ss_cold against the 0.4 to 0.5 V they are sized for, and raised the positive wake-up peak; they
were not kept.

**Release.** When PD falls, a one-shot in bias (an IREF copy discharging a 0.65 pF MIM capacitor,
0.77 / 0.86 / 0.74 µs at tt / ss_cold / ff_hot) joins the slow lines to replica diodes of their own
generators: rect_core's ibn, the cascode line vcp, the 1:1 mirror's gate line yp, sensor_n's gate
line yn and the dda's ib_dda_n, each fed several times its own current, while the core's ibp line
is pulled to a replica too. When the pulse ends each line is within about 0.15 V of its settled
level at +50 mV (a scratch run at the three corners with the internal nodes saved). The capacitor is recharged within about 0.1 µs of PD rising; a
power-down shorter than that, or a supply ramp with PD already low, gives a short pulse or none,
and the lines then slew on their own currents.

After release the output stays near zero for about 2 to 3 µs while the dda comes up and its
output G crosses the gap between the followers' thresholds, then overshoots and settles. Figures
from the wake bench: releases at +100 mV after 20 µs of power-down and after 2 µs, and at −100 mV
after 80 µs awake (+100 mV, then 0 mV) and 20 µs of power-down:

| quantity | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| wake-up to 1 %, +100 mV (20 µs / 2 µs off) | 4.6 / 4.0 µs | 5.7 / 5.0 µs | 5.4 / 4.6 µs | ≤ 20 µs; ≤ 10 µs (project row) |
| wake-up to 1 %, −100 mV, after 80 µs awake and 20 µs off | 8.6 µs | 9.0 µs | 7.6 µs | ≤ 20 µs; ≤ 10 µs (project rows) |
| start-up from a 5 µs supply ramp to 1 %, +100 mV, IREF's 1 µA applied before the ramp | 6.0 µs | 8.0 µs | 5.3 µs | ≤ 20 µs |
| peak over final, +100 / −100 / +100 mV after 2 µs | 2.04 / 2.47 / 1.61 | 2.79 / 2.15 / 2.25 | 1.91 / 2.23 / 1.90 | ≤ 1.10 (project row, missed) |
| least output from release to 5 µs after the next power-down entry | −163 nA | −145 nA | −139 nA | ≥ −10 nA (project row, missed) |
| least output during start-up | −199 nA | −213 nA | −215 nA | ≥ −10 nA (project row, missed) |
| charge short of an output that switched on at release, 40 µs, +100 / −100 / +100 mV after 2 µs | 15.7 / 8.2 / 17.4 pC | 5.0 / 13.2 / 9.9 pC | 31.4 / 0.4 / 19.1 pC | |
| supply current at 0 / +100 mV | 45.4 / 47.3 µA | | | ≤ 120 µA at tt |

The −100 mV wake-up depends on how long the block was in power-down. At ff_hot it grows with that
length, and from a settled power-down it fails the project's 10 µs row wake_fast_neg, while meeting
the specification's 20 µs.

The start-up figures and the least output during start-up are for an ideal 1 µA source on IREF
that is present before the supply rises, which holds the unpowered pin far above VDD. A reference
that rises with the supply starts the block more slowly.

The output sources about 0.44 µs after release, while the pulse is still high: the 10·Ib_n
removal, on the boosted ibp line, is up before the output units, whose gate line yn is still
below its level, so it lifts o1, and when the cascode line vcn arrives the reversed output
cascodes pass the difference to IOUT; below −10 nA for about 1.2 µs, 27 to 30 fC at tt (a scratch
run with the internal nodes saved, revision before the trim). During start-up with that ideal
source on IREF the output sources more than before the regulated IREF input (−47 to −63 nA then);
that was not traced further. The supply current awake is 1.0 µA above the revision before the trim
at tt, the regulated IREF input's amplifier.

![Output after power-down release at three corners](wake.png)

**Bursts.** The burst bench runs three bursts of 50 µs every 250 µs at +50 mV and three at
−50 mV, and compares each burst's charge, from release to the next release, with its settled
output (the last 10 µs before power-down entry) held for 50 µs:

| polarity | tt | ss_cold | ff_hot | limit (project rows) |
|---|---|---|---|---|
| +50 mV, short, worst of three | 3.8 % | 2.4 % | 7.0 % | ±2 %, missed |
| −50 mV, short, worst of three | 4.9 % | 8.0 % | 0.08 % | ±2 %, missed at tt and ss_cold |

At −50 mV at ff_hot the overshoot balances the dead time. A 50 µs burst within 2 % needs the
release's equivalent dead time under 1 µs; the dda alone needs about 0.5 µs to come up and then
crosses its gate gap at its small-signal rate, about 0.3 V/µs with 50 mV of error, so the rows
stay open with five recorded attempts (doc/attempts/release_1.md to release_5.md). At zero input a
burst carries 1.6 / 5.7 / 8.8 pC more than its settled output (tt / ss_cold / ff_hot), and at
small inputs the release holds back charge, so its delay grows as the input falls: at −10 mV and
ss_cold the output starts near 14 µs (scratch transistor runs of bursts at 0, ±2, ±10 and ±50 mV,
schematic with rect_core extracted, revision before the trim). The first burst, which follows the
bench's initial power-down operating point rather than 200 µs of power-down, is up to 2.8 points
shorter at ff_hot; which node carries that memory was not traced.

![Burst output at three corners](burst.png)

## Stability

Phase margins by Tian's method at the loop-break points, each at an operating point that the loop
bench checks (loop error within ±1 mV against the tap that the sense tree selects, and no drift in
20 µs of transient from it at the nominal code): at code 28 the main loop has 64.3° or more at
+50 mV and 58.0° or more at −50 mV, 53.8° or more at ±100 mV and 87.2° or more at ±5 mV;
sensor_p's loop 68.8° or more and sensor_n's 70.9° or more at 5, 50 and 100 % of full scale. The
main loop crosses 0 dB between 0.78 and 0.89 MHz at ±50 mV. With the trim at code 0 the main loop
keeps 56.1° or more and at code 63 51.0° or more over ±50 and ±100 mV; the least of each is at
ff_hot and −100 mV, where the longer gain resistor of code 63 lowers the X node's pole. The worst
corner of each row is in doc/characteristics.md.

![Main loop gain at +50 and −50 mV, three corners](loop_gain.png)

## Behavioural model

model/acarect.va (Verilog-A, compiled by OpenVAF) has the pins of the main path (VDD, VSS, INP,
INN, VRET, IREF, PD, IOUT); the trim code is its parameter code, and CAL and CMP are not modelled.
Each half has its own static current and output pole,

    i₊ = g₊·max(v − Vos − Vdz, 0) + I0·s,   i₋ = g₋·max(Vos − v − Vdz, 0) + I0·(1 − s),   v = V(INP) − V(INN)
    g₊ = a₊ / Rg,   g₋ = a₋ / Rg,   Rg = r_fixed + code · r_step

with s a 1 mV-wide step at Vos that hands the pedestal from one half to the other, and each passes
through one pole at the bandwidth. The output is the sum of each half's pole times its release,

    IOUT = r₊(t)·lowpass(i₊) + r₋(t)·lowpass(i₋),   r = ρ + k·(ρ − λ)

where, for each half, ρ rises with time constant t_rise towards a gate that opens t_dead after PD
falls, λ lags ρ with time constant t_overshoot, and k weights the overshoot (ρ − λ). A clock node
counts the time since release, so the model stays continuous-time; in power-down ρ, λ and the
clock return to zero in 50 ns. A separate first-order state w (time constant t_wake) sets the
supply current ipd + w·(idd − ipd) and the return current w·(v − Vos)/Rg out of VRET; IREF is
a resistor. A negative Vdz means that the halves overlap. a₊ and a₋ are each half's current gain
through the resistor, so a card fitted at one code follows another code through Rg.

The model bench (`model` in signoff/acarect.toml, python/acarect/model_bench.py) first runs the
trim bench's search on the transistors at that corner, then fits the parameters at the code found
from one transient of the transistor circuit: a settled staircase of
±5 … ±100 mV (±50 mV left out), 0 mV, power-down and release at +50 mV, 5 mV steps at ±50 mV,
and one 50 µs burst at +50 mV and one at −50 mV, each after 20 µs of power-down. Each half's
dead time, rise and overshoot decay are fitted to its burst's output over its settled value by
least squares, and k then makes the model's charge over that burst the transistors'. The bench
runs the model on the same schedule and compares the settled output at ±50 mV (model_agreement)
and each burst's charge (model_burst). Since the release is fitted on those same bursts,
model_burst shows that the compiled model reproduces the fitted release, not that it predicts
another burst.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| code found by the search, fitted at | 28 | 13 | 51 |
| Rg at that code (r_fixed + code · r_step) | 99.9 kΩ | 100.3 kΩ | 100.3 kΩ |
| a₊ / a₋, current gain through Rg | 10.015 / 10.025 | 10.016 / 10.023 | 10.018 / 10.029 |
| g₊ / g₋ at that code | 100.27 / 100.38 µS | 99.91 / 99.98 µS | 99.88 / 100.00 µS |
| Vos | 0.033 mV | 0.019 mV | 0.065 mV |
| Vdz | 0.20 mV | 0.19 mV | 0.38 mV |
| I0 | 71.4 nA | 63.0 nA | 96.4 nA |
| bandwidth (63 % of a 5 mV step) | 350 kHz | 396 kHz | 323 kHz |
| t_wake of the supply and return pins | 0.86 µs | 0.88 µs | 1.15 µs |
| idd / ipd | 45.4 µA / 0.24 nA | 42.6 µA / 0.16 nA | 48.2 µA / 21.0 nA |
| positive half: t_dead, t_rise, k, t_overshoot | 2.21 µs, 0.38 µs, 1.75, 0.38 µs | 2.14 µs, 0.26 µs, 4.26, 0.26 µs | 0.61 µs, 2.88 µs, 0.48, 2.88 µs |
| negative half: t_dead, t_rise, k, t_overshoot | 2.73 µs, 0.89 µs, 1.27, 0.89 µs | 4.51 µs, 0.83 µs, 1.74, 0.83 µs | 1.33 µs, 0.85 µs, 2.35, 0.85 µs |
| model against transistors at +50 / −50 mV (settled) | 0.06 / 0.10 % | 0.05 / 0.08 % | 0.08 / 0.12 % |
| model against transistors, burst charge +50 / −50 mV | 0.04 / 0.07 % | 0.03 / 0.06 % | 0.06 / 0.10 % |

The model carries no mismatch, so Vos is the systematic offset only (the mismatch runs give
|mean| + 3σ = 3.57 mV). Its release is fitted at ±50 mV and scales with the settled output, while
the circuit's does not: at zero input the circuit adds 1.6 to 8.8 pC a burst that the model does
not carry, and at small inputs the circuit's release is slower (Power-down and wake-up, Bursts).
Per 70 µs burst of the record below, the model differed from the transistors by +7.9 % (tt),
+1.8 % (ss_cold) and −44 % (ff_hot) where |Vid| < 5 mV, and by +2.8 %, +8.8 % and −8.5 % between
5 and 15 mV, over the whole record these differences largely cancelling (scratch transistor runs
of the record in the revision before the trim, schematic with rect_core extracted, 0.2 µs time
step; not rerun with the trim).

**Bridge record.** tests/cases/bridge_record.txt (written by tests/cases/bridge_record.py with a fixed
seed) holds 100 ms of bridge voltage: two slow tones and a random-walk drift, −84 … +80 mV with four
zero crossings, and 200 bursts of 70 µs every 500 µs. The model, fitted at the code that the search
finds at that corner, runs it into 0.5 V, and the charge delivered from each release to the
burst's end, release included, is compared with 100 µS·|Vid| over the same windows (stretch row
record_charge, ≤ 2 %): −1.61 % at tt, −2.31 % at ss_cold and −0.70 % at ff_hot. Before the trim
the corners read −10.9 % and +13.0 %, the untrimmed gain; what remains is mostly the release, about
3 % of a 70 µs burst at ±50 mV at tt and ss_cold, partly offset by the pedestal (71 nA against a
mean output of 4.7 µA at tt).

## Application notes

**Connecting IOUT.** IOUT sinks current from the integrator's summing node, which the converter's
amplifier holds near 0.5 V. Connect it directly; the benches load it with 1 kΩ and 10 pF. The
output is a magnitude: the sign of Vid is not in IOUT, so a converter that needs it measures it
separately. I0 flows at any input, 61 … 96 nA over the corners. A zero-input count (bridge
excitation off) reads I0 + 10·|Vos|/R; subtracting it removes I0 and leaves the offset as an error
of 0 to 2·|Vos| in |Vid|, depending on the polarity.

**Bursts.** Hold PD high between conversions: the block then draws 21 nA or less from VDD, and
the IREF pin keeps its 1 µA, which times the next release. After PD falls the output settles to
1 % within 5.7 µs with a positive input and within the specification's 20 µs with a negative one,
and above 10 µs at ff_hot after a long power-down. On the way it overshoots to about 2.8 times its
final value. Counting the integrator's charge from release to PD rising includes the release: a
50 µs burst at ±50 mV then reads between 0.1 % and 8.0 % low, depending on corner and polarity,
and differently for each half. Starting the count 10 µs after release (later for that negative
case at ff_hot) and stopping when PD rises leaves only the settled transfer. A 70 µs burst every
500 µs draws about 45 µA × 14 % ≈ 6.4 µA from VDD on average, plus the 1 µA of IREF at all times and
21 nA or less in power-down: about 7.4 µA in all. CAL must stay low in operation: it adds 5.0 to
5.9 µA.

**Gain and offset.** Trim the gain once, at test, with the search above, and store the code; the
references the microcontroller supplies then set the gain, 80·IREF/VRET. Without the trim, at
code 28, the gain follows the resistor (about −9 % at ss_cold and +13 % at ff_hot). The offset is
not trimmed: 3.57 mV as |mean| + 3σ of 20 mismatch runs at tt. A zero-input count (bridge
excitation off) reads I0 + 10·|Vos|/Rg; subtracting it removes I0 and leaves the offset as an
error of 0 to 2·|Vos| in |Vid|, depending on the polarity.

## Layout

rect_core (both followers, both sensors, the 1:1 mirror, the 1:10 output mirror, the removal units
and the bias diodes) is drawn by layout/rect_core.py in 139.4 × 86.0 µm, with the mirrors as
interdigitated and centred rows with dummies. Its cascode lines, power-down clamps and wake-up aids
are the schematic block core_support beside it.

![rect_core layout](rect_core_layout.png)

## Conditions

The benches drive the inputs through the bridge's 1 kΩ legs, the reference through 100 MΩ in
parallel, PD through 1 kΩ with 10 ns edges, and load IOUT with 1 kΩ to 0.5 V and the integrator's
10 pF. Corners: tt (1.8 V, 27 °C, vcm 0.925 V), ss_cold (ss, 1.71 V, −40 °C, resistors and capacitors
high, vcm 0.85 V), ff_hot (ff, 1.98 V, 85 °C, resistors and capacitors low, vcm 1.0 V).
