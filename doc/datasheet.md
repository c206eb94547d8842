# acarect datasheet

acarect converts a bridge voltage of ±100 mV into a rectified sink current of 100 µS, 10 µA at full
scale, into a load held at 0.5 V. It runs from 1.71 to 1.98 V over −40 to 85 °C on SKY130 and takes
a 1 µA reference current and a 0.8 V return voltage from the microcontroller.

All figures here are from the whole sign-off run (`signoff run signoff/acarect.toml`) of this
revision, with rect_core from its extracted layout (capacitance only) and the other blocks from their
schematics with estimated wire loads; G's settled values are printed by its dc bench, and the burst
figures come from `signoff sim signoff/acarect.toml burst --corner C` at each corner, which the whole
run leaves out because no row uses them. The whole table of rows, at every corner and over the mismatch runs, is
doc/characteristics.md, generated from the same run.

## Operation

The output follows

    IOUT = 10 · |Vid − Vos| / R + I0

with R the 100 kΩ res_high_po resistor between the internal node X and VRET. Both polarities use the
same resistor, so the halves match to within the mirrors' errors while the absolute gain follows R
(about ±14 % over the kit's resistor corners). Neither gain nor offset is trimmed.

| quantity | tt | ss_cold | ff_hot |
|---|---|---|---|
| current gain, IOUT over the resistor's current | 10.08 | 10.07 | 10.09 |
| nonlinearity, worst half | 0.20 %FS | 0.16 %FS | 0.38 %FS |
| slope match | −0.09 % | −0.06 % | −0.08 % |
| pedestal I0 at Vid = 0 | 70 nA | 61 nA | 96 nA |
| output at +2 mV / −2 mV | 258 / 260 nA | 229 / 234 nA | 284 / 300 nA |
| the same, less the least output within ±2 mV | 188 / 189 nA | 168 / 173 nA | 188 / 205 nA |
| G settled at −100 / +100 mV | 0.36 / 1.44 V | 0.13 / 1.49 V | 0.55 / 1.39 V |

I0 comes from removing ten copies of sensor_n's quiescent current about 5 % short, below the output
cascodes, so the output is a sink at zero input. At ff_hot the followers NF and PF both carry a few
nanoamperes at Vid = 0, which adds about 32 nA to I0 there. Over 20 mismatch runs the input offset
has |mean| + 3σ = 3.2 mV at tt. The least output within ±2 mV is 0.84 … 125 nA at tt and
−0.02 … 128 nA at ss_cold: in the one run whose removal exceeds its copy of the quiescent current,
the output clips at zero near zero input instead of sourcing, which gives that part a dead zone of a
few tenths of a millivolt. Its mean less 3σ is +1.0 nA at tt and −13.5 nA at ss_cold; both
ss_cold rows are on the pending list. I0 adds to the mean of a rectified signal: for a 1 kHz,
100 mV sine the mean output is 6.427 µA at tt, 0.9 % above 10 µA · 2/π.

![Transfer at typical](transfer_tt.png)

## Power-down and wake-up

PD high turns every current off; the supply current is then 21 nA at ff_hot and below 1 nA at the
other corners, and the block draws 0.13 nA or less from VRET. After PD falls, the output is within
1 % of its final value after the times below. On the way it overshoots: with +100 mV applied it
peaks at about 27 µA 6.7 µs after release at tt (28 µA at ss_cold, 23 µA at ff_hot), because the
dda drives G toward its rail before the sensors conduct. It never sources more than a few
nanoamperes, apart from spikes of about −75 nA lasting some 5 ns when sensor_n's gate line comes up
(a few femtocoulombs; the no-sourcing rows are on the pending list).

| quantity | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| wake-up to 1 %, +100 mV | 7.9 µs | 10.0 µs | 4.9 µs | ≤ 20 µs |
| wake-up to 1 %, −100 mV | 14.1 µs | 14.8 µs | 6.5 µs | ≤ 20 µs (project row) |
| start-up from a 5 µs supply ramp to 1 % | 8.3 µs | 8.1 µs | 7.8 µs | ≤ 20 µs |
| charge short of an output that switched on at release, 40 µs, +100 / −100 mV | 28 / 55 pC | 39 / 68 pC | 16 / 29 pC | |
| supply current at 0 / +100 mV | 43.6 / 45.5 µA | | | ≤ 120 µA at tt |

In the product's use, bursts of 50 µs every 250 µs, the charge short of ten times the resistor's
current over the burst is 2.7 / 6.7 / −0.3 % at +50 mV and 10.5 / 16.8 / 3.5 % at −50 mV
(tt / ss_cold / ff_hot, worst of three bursts). The negative half wakes more slowly, since its
output waits for G to slew from the top of its range. Firmware should start integrating 15 µs after
release, or 20 µs to cover every corner, rather than count the whole burst.

## Stability

Phase margins by Tian's method at the loop-break points, each at an operating point that the loop
bench checks (loop error within ±1 mV, no drift in 20 µs of transient from it): main loop 72.7° or
more at +50 mV and 59.3° or more at −50 mV, 54.6° or more at ±100 mV and 90.7° or more at ±5 mV;
sensor_p's loop 69.3° or more and sensor_n's 67.8° or more at 5, 50 and 100 % of full scale. The
worst corner of each is in doc/characteristics.md.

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
