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

- **Ib_n at 0.05 µA did not hold sensor_n.** The loop bench found no 0 dB crossing at tt, and
  start-up took 22 µs. Fix: Ib_n 0.1 µA, the least that holds sensor_n.
- **sensor_n's follower read 0.090 V at ff_hot once the sensor bench biased the followers as the
  loop does** (0.117 V before, see Measurement), against the 0.1 V of sensor_n_follower. Tried: a
  sixth vcn diode unit, which puts vcn about 20 mV lower: follower 0.111 V at ff_hot and
  sensor_n_ratio 0.89 % there (sensor bench at ff_hot, ss_cold and tt), but in the whole run the
  output units' lower Vds raised the current gain at tt from 10.075 to 10.093
  and took sine_mean to 6.4365 µA at tt, over its 6.4337 µA ceiling. Not kept; the row is listed
  with this and the three attempts under Crossings below, which met it by other routes and missed
  other rows.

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

- **NF at W/L 1.6 still left 44 nA of overlap pedestal at ff_hot.** Cause: the overlap described
  above. Fix: NF at W/L 0.8 (2/2.5), 31 nA at ff_hot.
- **Spread of 10·Ib_n against the removal: 16 nA.** Cause: the Ib_n source's error is multiplied by
  ten at IOUT. Fix: the source as two parallel stacks of two 2/16 units (W·L 128), 7 nA; the
  stacks' body effect lowers the current by about 2 %, which the removal's width takes up.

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

## Release

Figures from scratch runs of the extracted core with the other blocks' schematics, on the burst
bench's stimulus with internal nodes saved (one release at +50 mV and one at −50 mV, 50 µs each,
and the same at zero input), at tt unless named.

- **Bursts 2.7 to 16.8 % short, the negative half more.** For 4.5 µs after release the 1:1 gate
  line yp slewed about 1.2 V on Ib_p; vcp and vcn took 2 to 2.5 µs; G went to VDD meanwhile and NF
  then carried 2.7× full scale. Fix: a release one-shot in bias (0.8 µs at tt, from an IREF copy
  discharging a 0.65 pF MIM capacitor, so IREF must be present in power-down) and the line
  precharge below.
- **A raw pull-up of the core's ibn line during the pulse left a 25 µA spike after every
  release, at any input.** It pulled the Ib_p sink far past Ib_p, so yp fell past its level, and
  the vcp generator, an ibn copy, took vcp to about 0 V. When the pulse ended the 1:1 mirror put
  several microamps into xb, which sensor_n passed on ten times: about 30 pC a burst at zero
  input, which also made the −50 mV burst look right (−1 %) while +50 mV read 6 % over. Fix: no
  pull-up; each slow line is joined to a replica diode of its own generator (yp, yn, vcp, ibn and
  the dda's ib_dda_n).
- **The PMOS precharge switches did not conduct.** yp sits near 0.7 V and vcp near 0.37 V; a PMOS
  switch with its gate at VSS had 0.4 to 1 V of Vsg there, around its threshold, and yp stayed at
  1.03 V through the pulse. Fix: NMOS switches with their gates at boost.
- **The dda stayed dead for about 2 µs after release.** Its ib_dda_n line (the tails' and folding
  feeds' gates, several pF) charged on 1 µA, so its cascode lines and tails came up late and G
  wandered. Fix: ib_dda_n precharged to a replica of XMnb during the pulse; the dda is up within
  0.5 µs.
- **yn precharged to mid-range put a fixed charge in every burst.** With 5 to 6 µA in yn's replica
  the output sank about 9 µA as the pulse ended: 6.5 to 8 pC a burst at zero input. It brought
  the ±50 mV bursts within 2.2 % at tt only by filling their dead time. Fix: yn's replica fed
  about 1 µA, so yn lands near its zero-signal level: 0.7 to 1.4 pC at zero input.
- **Ib_p's removal taken from the 1:1 mirror's copy (p4) instead of at xb.** Meant to keep the
  removal from running ahead of the mirror (the release's case 10); with the lines precharged it
  changed no burst figure (+50 mV −6.0 … −4.6 %, −50 mV −1.0 %, before the raw pull-up was
  removed) and moved sensor_p_ratio to 9.15 % at tt. Not kept.

Attempts on the release rows (wake_peak, burst_charge_pos, burst_charge_neg) are recorded in
doc/attempts/release_1.md to release_5.md; on the no-sourcing rows in doc/attempts/no_source_1.md
to no_source_5.md.

## Crossings

- **sensor_n's follower at 0.076 V at sf_hot and 0.095 V at ss_hot** (sf and ss, 1.71 V, 85 °C),
  against the 0.1 V of sensor_n_follower, on the sensor bench as it was then, with G and X both at
  VRET (see Measurement; the corrected bench reads lower). Its Vds is what the shunt's Vgs at Ib_n leaves after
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

5. Release precharge of every slow line (kept): least output −163 / −145 / −138 nA at tt /
   ss_cold / ff_hot, 0.44 µs after release, while vcn comes up and yn is still below its level;
   below −10 nA for about 1.2 µs, 27 to 30 fC (tt).
6. yn brought up with the removal (replica fed 5 to 6 µA): −126 / −114 / −162 nA, with 6.5 to
   8 pC of fixed charge a burst (doc/attempts/no_source_4.md). Not kept.
7. The removal's line ibp left unboosted and vcn precharged instead: −452 nA in the first 33 ns
   (doc/attempts/no_source_5.md). Not kept.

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

- **The documents gave the wake and start-up benches' figures as if they held for every
  sequence.** The −100 mV wake-up was stated as met within 10 µs, but the wake bench releases at
  −100 mV only after 80 µs awake and 20 µs of power-down; the negative half's wake-up grows with
  the length of the power-down at ff_hot, and from a settled power-down it fails wake_fast_neg
  there. The start-up figures come from a bench whose ideal 1 µA IREF source is on before the
  ramp and, with nothing else to take it while VDD = 0, holds the unpowered pin far above VDD
  through its 100 MΩ; a reference that rises with the supply starts the block more slowly, and the
  reference's source, not the TRIM inputs', makes the difference (scratch runs at tt). Fix: the
  datasheet, README and pending list state each figure's sequence and source, and write the
  settled-power-down release at ff_hot as failing wake_fast_neg. Neither case has a bench yet, so
  the documents give no figure for them.

- **The sensor bench held G and X both at VRET,** so PF sat at Vsg = 0 with about 0.42 V across
  it and leaked about 71 nA into xb at ff_hot, where the loop holds it at a few nA; sensor_n then
  carried about 0.17 µA at the bench's zero point and its follower read 0.117 V at ff_hot where
  the loop leaves about 0.09 V. Fix: the bench sets G from X by the offset that a dc sweep finds
  for equal NF and PF currents, as the loop does; the follower then read 0.090 V at ff_hot (see
  Sensors and mirrors for the vcn change that followed).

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

- **The dda did not load with the kit's own library.** ngspice picks a binned model by an
  instance's whole width, and the pair devices (w 216, six fingers) exceeded the last bin at
  100 µm: "could not find a valid modelname". Fix: each wide side is six instances of the unit;
  tests/test_netlists.py checks every kit device's per-instance width and length against the bins,
  and `make kitlib` runs the whole circuit through the kit's sky130.lib.spice.
- **`make typical` stopped on a fresh clone,** because it did not build the layout that the
  extraction of rect_core reads, and the Python packages came only from .ci/run. Fix: a setup
  target (pip only when an import fails) and the layout are prerequisites of `make typical` and
  `make test`.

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
- **The model's record_charge described the model, not the circuit.** One first-order wake-up
  constant carried neither the transistors' dead time nor their overshoot, and the record counted
  from 20 µs after each release. Fix: each half has its own release (dead time, rise, overshoot)
  fitted per corner from a 50 µs burst at +50 and at −50 mV, with the overshoot's weight set so
  the burst's charge matches, and the record counts from release. Still not carried: the
  circuit's charge at zero input (1.6 to 8.8 pC a burst) and its slower release at small inputs
  (scratch transistor runs of bursts at 0, ±2, ±10 and ±50 mV and of the whole record); the
  datasheet gives the per-burst differences.

## Gain trim

- **The copy of IREF for rref spreads by 0.98 % (σ over 20 runs at tt), and the trimmed gain
  with it.** The regulated input holds the pin at 0.1 V with a weak-inversion reference device,
  W·L 160 µm², and the copy's device is its repeat; in weak inversion the current's spread is
  gm/ID times the threshold's, about 0.9 %, and the trimmed gain takes it one to one: |mean| + 3σ of
  5.2 and 4.8 % for the two halves against 3 % (trim bench, 20 runs at tt, whole sign-off run).
  Tried, in scratch runs: (1) the pair in triode at a large overdrive, where the threshold spread
  matters less, but there the copy's current moves 0.7 to 0.85 % for each millivolt between the
  two drains, against amp B's 3.4 mV of offset; (2) in CAL, the pin current moved to a 3760 µm²
  pair of its own on a gate line ncal that an LVT chain holds at nref's level, with amp B and the
  PMOS mirror enlarged: σ 0.42 % (bias bench, 20 runs at tt) and |mean| + 3σ of 3.08 and 2.60 %
  (trim bench, 20 runs at tt), but during a supply ramp the pin ran away through the open CAL
  switch and the chain then charged ncal from nref for tens of microseconds, so start-up took
  22.2 µs at ff_hot against the 20 µs of the startup row, with −928 nA of sourcing; (3) the same with
  a clamp on the pin and a start-up device on ncal: start-up 4.8 to 6.0 µs, but ncal overshot nref
  at ss_cold and the output sourced −8983 nA during the ramp. None was kept; the weak-inversion
  input stays, and the mismatch rows are listed.
- **The loop bench read the force tree's drop as loop error.** V(X) − VRET − Vid reached −1.7 and
  +1.5 mV at code 0 and ±100 mV, against ±1 mV: with the trim the loop holds X against the tap that
  the sense tree selects, and the force tree's drop of up to 2.6 mV at ss_cold lies between that
  tap and the VRET pin. Fix: the error is read against the sense node, and the drop is printed
  beside it.
- **Calibration current 9.1 µA at ff_hot against 8 µA.** The last decision of the search was
  marginal there and left CMP high, and the bench's 1 MΩ on CMP then took 2 µA from VDD. Fix, in the
  bench: the microcontroller's input is 2 pF with 100 MΩ of leakage.
- **cmp's response at ff_hot, 2.32 µs in its first cut against the 2 µs it was sized for.** With
  +2.3 mV held the first stage's output parks 0.37 V below the mirror's diode voltage, while the
  second stage switches near 1.2 V, and 60 nA of signal current climbs that at 0.35 V/µs. A second
  stage of L = 9 met ff_hot but failed tt and ss_cold. The search gives each step 10 µs, so the row
  cmp_response is 4 µs and the first cut stays.
- **Simulation time five to six times that of the revision without the trim.** The trim adds about
  400 transistors and 640 resistor units, each res_high_po with an internal node and two
  capacitors and each MOS with its body network, so every iteration costs more (function bench at
  tt: 6.4 s before, 25 s after, with the same iteration count). The wake, burst, trim and model
  transients now limit their steps to 50 ns instead of 10 or 20 ns; at tt the wake figures moved
  by 2 % or less (wake-up at −100 mV 8.23 against 8.37 µs, peak 2.395 against 2.407). The loop
  bench, with three operating points a level, took about 25 s a point. Its transient fallback now
  takes steps of 0.5 µs instead of 0.1 µs over the same 100 µs, and the drift check runs only at
  the levels without the trim codes. Skipping gmin and source stepping, which always fail here
  before the fallback, made the fallback stop with "timestep too small" at some levels at tt and
  ss_cold, and with a supply ramp instead it was slower; the stepping stays. The Miller fault, which reran the loop bench at every corner, is now
  caught on the dda's own bench (row dda_margin_target).
- **The output mirror's current gain is 0.3 % high at tt and 0.5 % at ff_hot** (slope between 50
  and 100 mV, function bench), against 0.2 %; the trim does not see it. Tried: vcn with four
  diode units instead of five, which raises the cascode line and brings the gain to +0.16 % at tt
  and +0.22 % at ff_hot, but takes sensor_n's follower at ff_hot from 0.090 to 0.062 V. Not kept.

- **The trim's range ends short at the cold corner with low resistors.** At ss_cold_rc_low the
  search ends at code 63 (`make crossings-trim`, doc/crossings_trim.md): the gain string needs
  about 121.0 kΩ at the typical sheet there (the low corner's 0.852 and −3.0 % at −40 °C) and the
  string reaches 120.3 kΩ. Fix, not built in this revision: a step of 0.61 kΩ with code 27 at
  100 kΩ covers 83.5 to 122.0 kΩ with more than one step each side.
- **The comparator's switching point sits 3.6 mV above VRET at sf_hot** (slow NMOS pair, fast PMOS
  load and second stage), against 0.07 to 0.17 mV at the sign-off corners, so its half-step
  response run there never switches. Not repaired; the trim bench at sf_hot still lands within
  0.43 % of 100 µS.

## Known behaviour, not fixed

- For small inputs G crosses the gate gap at about Vid/(R·C_GX), so the zero crossing is slow. The dc
  steps are long enough for it; a bridge record that dwells near zero sees the delay.
- The transient benches (dc, function, sine, cm) start from ngspice's transient fallback, which is
  harmless there because each runs long past its start-up. The loop and dda benches, which
  linearise their operating point, check it (W2 in doc/design_review.rst).
- After power-down release the output still overshoots, to 1.6 to 2.5 times its final value
  (wake bench, whole run): the lines now start near their levels, but the dda's own release throws
  G and then G crosses its gate gap at its small-signal rate (doc/attempts/release_4.md and
  release_5.md). The charge short of an output that switched on at release, which counts the
  overshoot, is 19.5 pC at +100 mV at tt (28 pC before the release repair).
- **Power-down current 21.0 nA at ff_hot** (0.24 nA at tt; 20.7 and 0.17 nA before the trim). About
  20.4 nA is the subthreshold leakage of
  the dda's LVT folding cascodes XMc1 and XMc2, each with Vgs = 0 and the whole supply across it
  (f1 and f2 at VDD from the folding sources, which stay on in power-down for the release; d1 and
  o1 clamped to VSS). Tried (scratch wake runs, schematic with rect_core extracted): standard-Vt
  cascodes and cascode bias diode, 0.37 nA at ff_hot, but the folding sources keep only 0.23 V of
  Vsd at ss_cold against the 0.4 to 0.5 V they are sized for, and the positive releases' peak rose
  from 1.67 to 2.23 at tt; d1 held at VDD instead of VSS, 10.6 nA, with the ss_cold peak 2.61
  against 2.33. Neither was kept. The current's decay after power-down entry (37 nA at 10 µs, tt)
  is the dda's input pairs charging their common-source nodes and p-wells; a clamp of those nodes
  would move the same charge sooner and start each release with them at a rail, and was not tried.
