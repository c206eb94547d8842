# Design failures

Each entry is a failure met while building the circuit, with its cause and the fix that went in.
Figures are from the schematic at the corner named.

## Sensors and mirrors

- **sensor_n starved at tt.** The vcn diode at 0.5/4 put the cascode line at 0.51 V, so sensor_n's
  follower had no room and its hold voltage collapsed. Cause: the diode ran near weak inversion, where
  its Vgs barely exceeds the cascodes'. Fix: vcn diode 0.42/8, which runs in strong inversion about
  0.2 V above the cascodes' Vgs.
- **PMOS power-down switch in the Ib_p diode path did not conduct.** With its source near the diode's
  gate it had too little Vsg in operation. Fix: the switch was removed; power-down now pulls each bias
  line to its rail through a small clamp.
- **1:1 mirror gave a +6 % slope error.** The shunt of sensor_p sat at the triode knee while its copy
  did not, and the L = 2 cascodes added DIBL. Fix: vcp diode 0.42/8 and cascodes 8/4, so the shunt and
  the copy follow one drain law; the sensor bench now reads 0.10 % ratio error at tt.

## Pedestal and followers

- **NF and PF both conducted at Vid = 0 at ff_hot: 267 nA of pedestal.** With no input the loop only
  asks for equal currents in the two followers, and at ff_hot NF (W/L 40) and PF (W/L 200) met at about
  13 nA each, which the sensors pass on ten times; the output within ±2 mV moved
  so little that the ±2 mV outputs above the least output were 86 and 92 nA. Fix: NF 2/2.5 and PF
  100/1, the least that still carry full scale at ss_cold with G inside its margins; the overlap now
  adds 31 nA at ff_hot.
- **7 of 20 mismatch runs sourced current near zero input, down to −210 nA.** The 1:1 mirror's
  error on Ib_p and the error of the Ib_p removal copy are multiplied by ten at IOUT, and were several
  times the 3 % shortfall. Fixes, in the order tried, with the spread of the least output within
  ±2 mV over 20 runs at tt:
  Ib_p sinks 5/20 and then 2.5/20: σ 120 → 59 nA; Ib_n 0.1 µA from longer sources and output
  mirror units at L = 8: 42 nA; 1:1 mirror of 512 µm² per device: 35 nA, but wake-up 18.3 µs at
  ss_cold; mirror back to 128 µm² with Ib_p sinks as two stacked 5/20: 34 nA, but sensor_n's loop
  margin 40° at tt; mirror at 288 µm² (24/12, nf=3): 30 nA, margins back above 58°, no run negative
  at tt, one at ss_cold (−7.8 nA).
- **Attempts on the pedestal's 3σ, kept for the record.** (1) Ib_p and Ib_n both halved: σ 18 nA,
  but start-up 28 µs at tt, the main loop unmeasurable at ff_hot and common-mode sensitivity 4 %.
  (2) Ib_n alone halved: σ 21 nA, the main loop unmeasurable at tt and common-mode sensitivity
  32 %. (3) Ib_p alone halved: σ 29 nA and start-up 20.9 µs at tt. (4) A larger sensor_n shunt for the 1:10 ratio's share: two stacked pairs
  of units shifted the ratio 5 % through the upper devices' body effect, and one 8/16 device 9 to 14 %
  through the kit's length dependence, so both failed the function row. (5) Ib_n source as two stacked
  pairs (W·L 128, its body-effect shift taken up by the removal's width), NF halved, and the
  shortfall raised to the most ff_hot's 100 nA pedestal allows: σ 27 nA at tt and 33 nA at ss_cold,
  every run positive, mean − 3σ +0.8 nA at tt and −23 nA at ss_cold. The rest of the spread is the
  1:1 mirror (17 nA) and the 1:10 ratio (19 nA), whose larger devices load sensor loops that set
  wake-up. (6) After the wake-up repair (removal into o1, 1.735 µm removal units), on the extracted
  core: −13.5 nA at ss_cold and +1.0 nA at tt, and one run at ss_cold clips at −0.02 nA. With Ib_p
  halved in the same design: −6.1 nA at ss_cold, but wake-up at +100 mV back to 15.4 µs there,
  not kept. PF at W/L 50 instead of 100 takes 8 nA of overlap off ff_hot's pedestal, which the
  shortfall could use, but leaves G 0.10 V at −100 mV and ss_cold (0.13 V now), not kept either.
  The ss_cold figures stay on the pending list.

## Wake-up

- **The output sourced 0.92 µA for 6 to 8 µs after every power-down release.** The 10·Ib_n removal
  at IOUT was live about 1.5 µs after release, while sensor_n's gate line (about 2 pF of mirror
  gates) rose on Ib_n = 0.1 µA alone and sensor_p's (about 4 pF) fell on Ib_p = 0.25 µA alone.
  Fix: the removal enters o1, the output units' common drain, below the output cascodes, so while
  the units sink less than the removal o1 rises and the removal saturates out; an LVT follower from
  each sensor input to its loop node (off by 0.3 V or more in operation) pulls the loop node while
  the input is far from its hold. Wake-up at +100 mV went from 13.9 to 7.8 µs at tt.
- **The dda took 10 µs to recover from release.** The folding sources' gate line nbf (8 pF) was
  held at VDD in power-down and came on 4 µs after the tails, which had pulled f1 and f2 into the
  input pairs' triode region, where 8 pF of channel recharged on 2 µA. Fix: nbf is held low in
  power-down, so the folding sources charge f1 and f2 to VDD while tails and cascodes are off.
- **Power-down current of 8.5 µA.** With nbf held low, the folding-bias diode conducted from VDD
  into the clamp. Fix: a PMOS switch in series with the diode, open in power-down.
- **The 1:10 ratio rose 1.6 % from 0.05 to 1.5 µA once the removal entered o1.** The output units
  sat at 0.1 V of Vds at full scale, near triode, where the few millivolts between o1 and the
  shunt's drain (the cascodes no longer carry the removal) moved the ratio. Fix: vcn about 0.1 V
  higher (its diode 0.42/16 instead of 0.42/8); the sensor bench reads 0.59 % at tt.
- **Pedestal 102 nA at ff_hot after the removal moved.** Fix: removal units 1.735 µm wide
  instead of 1.71, 96 nA at ff_hot on the extracted core.
- **Wake-up at −100 mV took 20.3 µs at ss_cold**, found once the wake bench released at both
  polarities. G first rose to 1.45 V with the second stage's load, then slewed down at 0.23 V/µs
  (1 µA of cascode-branch current into the 4.2 pF Miller capacitor). Fix: folding sources of 12 µA,
  which leave 4 µA in each branch; the branch devices were widened in step (cascodes 32/2, load
  mirror 20/8) so that d1 stays near o1, whose first cut left a −1.1 mV systematic offset. 14.8 µs
  at ss_cold on the extracted core.
- **Power-down current of 141 nA at ff_hot** after the folding cascodes were widened: the LVT
  cascodes leak from f1 and f2 (at VDD in power-down) into the d1 and o1 clamps. Fix: cascodes at
  L = 2, 86 nA.
- **Clamping the sensor inputs in power-down drew current from VRET.** The first cut of the wake-up
  aids held xb at VSS in power-down, so PF (gate and source both at VRET) conducted from VRET
  through the resistor. Fix: switches in the aids' drains instead, and no clamp on xb or xt; the
  wake bench prints the current drawn from VRET in power-down (0.13 nA at ff_hot), and the supply's
  fell to 21 nA at ff_hot.

## Crossings

- **sensor_n's follower at 0.076 V at sf_hot and 0.095 V at ss_hot** (sf and ss, 1.71 V, 85 °C),
  against the 0.1 V of sensor_n_follower. Its Vds is what the shunt's Vgs at Ib_n leaves after
  the output units' Vds and the shunt cascode's; from tt to sf_hot the shunt's and the follower's
  Vgs fall 72 and 74 mV while vcn falls 51 mV. Tried: vcn from a 0.42/14 or 0.42/12 diode instead
  of 0.42/16 (follower 0.112 V and 0.131 V at ss_hot, but sensor_n_ratio 1.05 % at ff_hot with
  0.42/12); output units 2/16 instead of 4/8, same area (follower 0.155 V at sf_hot, but
  sensor_n_ratio 1.05 % at sf_hot and 1.01 % at ff_hot). Third attempt: the follower XN1 at 1/1
  instead of 4/1 (four times the cascode's density) with its replica XNBP1C at 1.25/1, which holds
  xb 59 mV lower: follower 0.135 V at sf_hot and 0.162 V at ss_hot, every sign-off row met,
  sensor_n_ratio 0.73 % at ff_hot; but the shunt cascode XN2C, whose Vds falls by the same 59 mV,
  keeps only 0.05 V at Ib_n, and mean − 3σ of the least output within ±2 mV read −39 nA at tt over
  60 draws (−5.4 nA before). It moves the shortfall from the follower to the shunt cascode, which
  no row sees, so it was not kept. Listed; the dc rows are met at both corners.
- **±2 mV above the least output, 138 and 149 nA, with ff MOS and res and cap high.** NF and PF
  overlap by 3.0 nA at Vid = 0 (1.3 and 1.7 nA) while the high resistor leaves an ideal step of
  176 nA; and the dda holds X 0.053 mV low there, because o1 sits 75 mV under d1 and the short
  folding-load cascodes (4/0.5) pass it on, which puts the +2 mV output about 10 nA under the
  −2 mV one. Attempts, at ff_hot_rc_high: (1) PF 50/1 instead of 100/1: 142.9 / 154.4 nA, and G
  at −100 mV and ss_cold 0.100 V instead of 0.134 V. (2) NF 1/2.5 (or 2/5) instead of 2/2.5:
  143.1 / 153.9 nA (141.9 / 152.5), and G at +100 mV and ss_cold 1.545 V (1.520 V) instead of
  1.491 V. (3) The dda's folding-load cascodes XMlc1/2 at 16/2 instead of 4/0.5: 144.3 / 144.7 nA,
  balanced (systematic offset 0.079 → 0.018 mV at ff_hot), pm_main_n100mv 54.0° at ff_hot.
  (3) with NF 2/8 and removal units 1.72 µm wide meets the row, 151.3 / 152.1 nA, with every
  sign-off row met, but G at +100 mV reaches 1.551 V at ss_cold and 1.575 V at ss_cold_rc_low,
  about 15 mV from where the second stage's output device leaves saturation, and leaves sine_mean
  at tt 6.4302 µA against its 6.4337 µA ceiling; it trades this row for G's high margin, so it
  was not kept. Listed. (Scratch runs of the extracted core with the other blocks' schematics.)

## Attempts on the no-sourcing rows

The rows wake_no_source and startup_no_source ask that the output never go below −10 nA between
release (or the supply ramp) and settling. Figures at tt unless named.

1. Removal into o1 and both wake-up aids: the 6 µs of −0.92 µA became two short events, −14 nA for
   0.14 µs when the cascode lines come up (the output cascodes conduct backwards from o1, which the
   removal has pulled up, into IOUT) and one spike of −225 nA for 5 ns when sensor_n's gate line is
   pulled up (o1 falls from near VDD and couples through the cascodes into vcn and IOUT). About
   −3 fC in all, against −5.5 pC before. On the extracted core the dip is −75 nA and lasts longer:
   below −10 nA for 0.3 to 1.1 µs, 8 to 34 fC over the three corners (wake bench waveform).
2. Without sensor_n's aid: −50 nA, but wake-up 11 µs at tt and 14 µs at ss_cold.
3. With a diode clamp on o1 (0.42/4 and 0.42/1): o1 stops at 0.84 V instead of VDD, −116 and
   −131 nA.
4. sensor_n's aid at 0.42/2, 0.42/4 and 0.42/8 instead of 1/0.5: −108, −101 and −86 nA, with the
   same wake-up time.

The rows stay on the pending list with these figures.

## Measurement

- **Branch bending read up to 3.6 %FS at ss_cold in mismatch runs.** The fit of each branch against
  its own line started at its own crossing, which in a part with offset and pedestal lay on the other
  branch; and a point visited while G was still crossing the gate gap was kept. Fix: measure.py starts
  the window past the vertex of the two branch lines, and keeps, of the points visited from both
  sides, the settled visit; pytest cases for both. The same runs now read 0.52 %FS at worst.
- **G's least value read 0.28 V at tt and 0.004 V at ff_hot.** The dc bench's minimum included the start of the
  transient, where the operating point from ngspice's fallback has G at its rail. Fix: the dc bench
  prints G settled at −100 and +100 mV, and its extremes from the second step on.

- **The no-sourcing dip on the extracted core was described as a 5 ns spike.** Only its minimum
  had been read. The wake and start-up waveforms (doc/wake.png, from the wake bench at tt, ss_cold
  and ff_hot) show the output below −10 nA for 0.3 to 1.1 µs after release, 8 to 34 fC, and 0.63 µs
  (28 fC) in the start-up bench at ss_cold. Fix: the pending list, README and datasheet give the
  duration and charge; the rows' figures (the least output) were right.

## Input stage

- **Slope match up to ±13 % in mismatch runs.** Pair B was steered far into its tanh at full scale, so
  its transconductance fell to a fifth and multiplied the folding stage's offsets by five. Fix: pairs A
  and B are multi-tanh doublets (6:1) with bodies tied to the sub-pairs' sources in isolated p-wells,
  which keeps the transconductance flat over ±100 mV. The 20-run spread fell to −0.91…+1.53 %.
- **Wake-up of 16–18 µs.** Tails of 8 units of 8/16 put 20 pF on the ibn line. Fix: 4 units of 4/8,
  and the folding bias fed from 2 units, for 11.6 µs at tt.

## Netlists and benches

- **Silent nodes from the wire loads.** A wire-load capacitor named like a device of the block, and a
  port name spelt differently from the net, each created a new floating node instead of loading the
  net. Fix: wire loads carry block prefixes (cw_bias_, cw_dda_, cw_core_, cw_rret_), and
  tests/test_netlists.py checks that every wire-load node resolves to a net inside its block.
- **PD and pd named one node.** SPICE folds case, so the top-level port PD and bias's buffered pd
  were joined. Fix: the buffered net is pd_buf.
- **False dead zone from a dc sweep.** Under the sign-off's high-accuracy settings each point of a .dc
  sweep fell back to a transient operating point (about 5 minutes a run), and G was left part way
  across the gate gap near zero, which read as a dead zone. Fix: the dc bench is a staircase
  transient (python/acarect/staircase.py), 30 µs a step, sampled at the end of each step.
- **Sawtooth on the return current.** Trapezoidal integration rang on i(vretm) after each large
  step. Fix: method=gear in the sign-off's [spice] options.

## Model

- **The model bench's transistor run stopped at ss_cold**: "Fatal: Pclm = −0.0088 is not
  positive" for a pshort bin of the kit's ss models. The sign-off's own decks run with ngspice's
  model check off; the bench's own .spiceinit did not. Fix: the bench writes `set ng_nomodcheck`
  into the .spiceinit of its run folder.
- **The model was not found** ("Unable to find definition of model") with `pre_osdi` in the
  .spiceinit: ngspice 45 knows no such command there. Fix: `osdi PATH` in the .spiceinit.
- **OpenVAF exits 0 without a linker**, leaving object files and no .osdi. Fix: the bench and
  `make model` check that the .osdi exists, and .ci/run installs binutils.
- **The pedestal read at 0 V is wrong when 0 V lies on a half.** With an offset beyond the dead
  zone the output at 0 V is a point of one branch, and the fit then turns the offset into a dead
  zone. The bench runs without mismatch, where the offset is under 0.1 mV, and the fit now fails
  unless 0 V lies 10 µV or more inside both edges of the dead zone (pytest case).

## Known behaviour, not fixed

- For small inputs G crosses the gate gap at about Vid/(R·C_GX), so the zero crossing is slow. The dc
  steps are long enough for it; a bridge record that dwells near zero sees the delay.
- The transient benches (dc, function, sine, cm) start from ngspice's transient fallback, which is
  harmless there because each runs long past its start-up. The loop and dda benches, which
  linearise their operating point, check it (W2 in doc/design_review.rst).
- After power-down release the output overshoots to about 27 µA at tt before it settles (28 µA at
  ss_cold), because the dda drives G toward its rail while the sensors are still coming up, and NF
  conducts hard once sensor_p does. The charge short of an output that switched on at release,
  which counts the overshoot, is 28 pC at tt against 119 pC before the wake-up repair.
