Design review
=============

The plan was reviewed before any design work, with concrete cases worked from the kit's model
parameters. A second reading of the plan added three cases
(R1 to R3). Each fault is kept below with its fix and the bench that shows it. Figures are from the whole
sign-off run (``signoff run signoff/acarect.toml``) of this revision, with rect_core from its
extracted layout and the other blocks from their schematics with estimated wire loads, unless the
line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 34

   * - #
     - failing case
     - severity
     - fix
     - run and figure
   * - 1
     - ss_cold, Vid = −100 mV: PF's threshold near 0.7 V would need G near 0 V, so the negative half
       clips near −5 mV.
     - blocks the function
     - PF 100/1 in deep weak inversion; the second stage's driver is saturated down to G = 0.08 V.
     - dc prints G settled at −100 and +100 mV (g_neg_fs_v, g_pos_fs_v): 0.36/1.43 V at tt,
       0.13/1.49 V at ss_cold, 0.55/1.39 V at ff_hot, and its extremes after the first step
       (g_min_v, g_max_v; the +100 mV step overshoots to 1.55 V at ss_cold, 0.16 V under VDD).
       nonlinearity_neg and slope_match are met at every corner.
   * - 2
     - tt, 20 runs: small pairs and strong folding sources give 3σ offset of 6.5 mV.
     - misses offset
     - Pair devices of 144 µm² per unit, in doublets; folding sources of 504 µm² at gm/ID 6.
     - offset row, 20 runs at tt: |mean| + 3σ = 3.46 mV.
   * - 3
     - tt, 20 runs: a 1:1 mirror of 15 µm² misses slope match in about one seed set in three.
     - misses slope_match_mismatch
     - Shunt and copy of 288 µm² each at gm/ID 12 to 15.
     - slope_match_mismatch, 20 runs at tt: −1.54 … +1.58 %.
   * - 4
     - The shunt's Vds is held while the copy's falls with its cascode's Vgs, so both sit at the triode
       knee and the ratio moves by 3 to 11 %.
     - misses slope_match, function
     - A cascode in series with each shunt on the copies' gate line, so shunt and copies follow one
       drain law.
     - sensor bench, worst ratio change over 0.05 … 1.5 µA: sensor_p 0.04 % and sensor_n 0.64 % at
       tt, worst 0.09 % and 0.66 % over the corners (project rows sensor_p_ratio, sensor_n_ratio).
   * - 5
     - ss_cold: a standard-Vt PMOS shunt starves its bias sink; ff_hot: the follower leaves
       saturation.
     - misses slope_match, nonlinearity_pos at ss_cold
     - Flavours and sizes chosen by the two printed margins of each sensor.
     - sensor bench: sink headroom 0.42 V at ss_cold, follower Vds 0.090 V (sensor_n, missed and
       listed, see C4) and 0.47 V (sensor_p) at ff_hot (project rows sensor_*_follower,
       sensor_*_source, sensor_p_sink); see C4 below for the crossings.
   * - 6
     - Tail B's Vds moves about 80 mV between the halves, and the loop matches tail currents: up to
       −5.7 % slope match with an uncascoded tail.
     - misses slope_match
     - Both tails cascoded with weak-inversion cascodes; bodies tied to the sub-pairs' sources.
     - dc prints tail B's current at −100 and +100 mV: 7.630 and 7.634 µA at tt, a change of
       0.06 %.
   * - 7
     - ss_cold, ±2 mV: sensor_n carried Ib_n + Ib_p, so 10 µA of pedestal had to cancel within 30 nA.
     - misses out_plus_2mv, out_minus_2mv
     - Ib_p removed at sensor_n's input from its own line; Ib_p = 0.25 µA, Ib_n = 0.1 µA; 10·Ib_n
       removed about 5 % short, leaving a positive pedestal (see R2); the removal enters o1 (W1).
     - pedestal row (dc's i0_na): 70.5 nA at tt, 61.0 nA at ss_cold, 95.6 nA at ff_hot. out_plus_2mv
       and out_minus_2mv: 229 and 234 nA at ss_cold. pm_sensor_n, worst of 5, 50 and 100 % of full
       scale: 71.2° at tt.
   * - 8
     - A run with Vos = +4.5 mV: the positive half's fit takes the other branch's points, so its slope
       and the offset read low.
     - margin on slope_match_mismatch
     - Slopes and crossings from a second fit of each branch where it alone conducts, repeated until
       its window settles.
     - pytest cases with Vos = ±5 mV and ±12 mV (tests/test_measure.py): slope match within
       0.05 %, offset within 0.05 mV.
   * - 9
     - tt, +100 mV: the supply table left out NF's current and its copy, the removal and the
       replicas.
     - margin
     - Every branch counted.
     - wake bench, supply_current: 44.3 µA at 0 mV and 46.3 µA at +100 mV, tt (the folding sources
       went from 9 to 12 µA, W1, and the vcn generator from one feed unit to five for the release).
   * - R1
     - A 2 % mismatch between the tails of pairs A and B would bend each branch near full scale by
       about 3 %FS at −40 °C if the pairs were plain tanh pairs; both halves bend alike, so slope
       match and offset stay good and no spec row sees it.
     - would miss nonlinearity in some parts
     - The pairs are already multi-tanh doublets, flat over ±100 mV. Project rows
       bending_pos/neg_mismatch at tt and at ss_cold fit each branch against its own line, from past
       the vertex of the two branch lines to full scale, so offset is left out. The first cut of that
       fit took in points of the other branch and points still crossing the gate gap, which read as
       bending of up to 3.6 %FS; both were fixed in measure.py and have pytest cases.
     - 20 runs at tt: worst 0.37 %FS (pos) and 0.35 %FS (neg); 20 runs at ss_cold: 0.52 and
       0.41 %FS. Tail A drawn 2 % wide (``make cases``, dc at ss_cold):
       nonlinearity rows 0.39 %FS (pos) and 0.40 %FS (neg).
   * - R2
     - The removal shortfall is smaller than the spread of the 1:1 mirror and the removal copies, so
       some parts source current at Vid = 0 and have a dead zone.
     - misses the unipolar output in some parts
     - Ib_p down to 0.25 µA and its sinks 200 µm² each; 1:1 mirror 288 µm² per device; output mirror
       units at L = 8; Ib_n source 128 µm²; shortfall about 5 %, the most that keeps the pedestal
       under 100 nA at ff_hot. Project rows pedestal_mismatch (tt),
       pedestal_mismatch_cold (ss_cold): least output within ±2 mV positive in each of 20 runs;
       pedestal_3sigma: its mean less 3σ positive.
     - Least output within ±2 mV: 23 … 135 nA at tt and 5.0 … 142 nA at ss_cold (first cut:
       7 of 20 negative, down to −210 nA). Mean − 3σ: −3.1 nA at tt, −30.4 nA at ss_cold (σ 29
       and 36 nA), listed in signoff/pending. These draws are not the previous revision's (0.84 …
       125 nA, −0.02 … 128 nA, +1.0 and −13.5 nA): the release devices take draws of their own.
   * - R3
     - A pedestal adds to the ±2 mV outputs and can hide a real dead zone.
     - hides a miss of out_plus_2mv, out_minus_2mv
     - Project rows out_plus_2mv_above_min and out_minus_2mv_above_min (the ±2 mV output less the
       least output within ±2 mV, at least 150 nA); dc also prints the dead zone corrected for the
       pedestal (dead_zone_corr_mv). The case showed a real fault at ff_hot: NF (W/L 40) and PF
       (W/L 200) both conducted at Vid = 0, and the loop held them there; NF is now 2/2.5 and PF
       100/1.
     - 168 and 173 nA at ss_cold (worst corner); at ff_hot the followers' overlap adds about 32 nA
       to the pedestal (first cut 267 nA) and the rows read 188 and 205 nA. At the crossing of ff
       MOS with res and cap high they read 138 and 149 nA, listed in signoff/pending.

Faults read off the landed benches
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 34

   * - #
     - failing case
     - severity
     - fix
     - run and figure
   * - W1
     - Power-down release with +100 mV: the output sourced 0.92 µA for 6 to 8 µs and then overshot
       15 to 20 %, because the 10·Ib_n removal at IOUT was live before sensor_n's output mirror
       conducted, and the mirror gate lines slewed on Ib_p and Ib_n alone.
     - charge error in every burst
     - Removal into o1, below the output cascodes; a wake-up aid on each sensor's loop node; the
       dda's folding bias held low in power-down; 12 µA folding sources for G's slew (doc/failures.md).
     - Whole run of the previous revision, wake bench: wake-up 7.9 / 10.0 / 4.9 µs at tt / ss_cold /
       ff_hot (13.9 / 15.2 / 13.1 before this fix), at −100 mV 14.1 / 14.8 / 6.5 µs; least output
       −75 nA at tt; burst bench run alone then, charge short of 10·I(VRET)·50 µs: 2.7 / 6.7 /
       −0.3 % at +50 mV and 10.5 / 16.8 / 3.5 % at −50 mV. This revision's release figures are in
       the last table (cases 10, 11 and RR1 to RR7).
   * - W2
     - The AC benches linearised the point that ngspice's transient fallback left. At −100 mV and
       tt it had sensor_n's follower at 4 pA of its 97 nA bias and X 2.8 mV off, and the loop gain
       showed a false doublet.
     - false margins
     - The fallback is a 100 µs transient from rest (optran), and keepopinfo keeps the point each
       AC analysis used. Each level prints its loop error and how far six nodes drift in 20 µs of
       transient from that point. The main loop also runs at ±100 and ±5 mV.
     - loop bench: loop error −0.39 … +0.09 mV over all levels and corners (row loop_op_error,
       ±1 mV); drift 6e-6 mV at most (row loop_op_drift, 0.1 mV). On the netlists before the
       wake-up repair (scratch run, not in CI) ngspice's default fallback point read +2.76 mV of
       loop error, and a point 10 µs from rest drifted 133 mV in X over the next 20 µs. Main-loop
       margin 54.8° at −100 mV, ff_hot, the least of all levels (54.6° before the release repair).
   * - W3
     - Pedestal mean − 3σ at ss_cold, retried once the slew limit was gone.
     - misses pedestal_3sigma
     - Ib_p halved (wake-up at ss_cold back to 15.4 µs, ss_cold figure −6.1 nA on the extracted
       core), not kept; attempts in doc/failures.md.
     - −30.4 nA at ss_cold, −3.1 nA at tt (listed). With the removal in o1 a run whose removal
       exceeds its quiescent copy clips near zero instead of sourcing; in this revision's draws the
       least run reads 5.0 nA at ss_cold (row pedestal_mismatch_cold, met).

Review of the wake-up repair
----------------------------

The repair adds circuitry, so the changed plan was reviewed as the first plan was, from the
specification and the changed plan alone, with device-level cases worked from the kit's models.
The cases, with what became of each:

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 34

   * - #
     - failing case
     - severity
     - fix
     - run and figure
   * - C1
     - ff_hot, Vid = 0: with the removal in o1 the output cascodes run at 6 % of the shunt
       cascode's density, which adds about 7 nA to the pedestal, on top of the followers' overlap.
     - misses pedestal (≤ 100 nA)
     - Removal units 1.735 µm wide instead of 1.71 µm.
     - pedestal 70.5 / 61.0 / 95.6 nA at tt / ss_cold / ff_hot; 95.6 nA at the crossing
       ff_hot_vcm_low.
   * - C2
     - ff_hot: the followers' current at Vid = 0 dies away within a few millivolts and bends each
       half's fit, up to 2.5 %FS with PF's W/L in the hundreds.
     - could miss nonlinearity
     - None needed at these sizes; the dc fit includes the 0 mV point.
     - nonlinearity 0.38 / 0.23 %FS (positive / negative half) at ff_hot.
   * - C3
     - Power-down: the first cut clamped xb to VSS while G was parked at VRET, so PF conducted from
       VRET through the resistor, 72 to 237 nA by the review's estimate.
     - drain on VRET; could miss powerdown_current
     - No clamps on the sensor inputs; switches in the aids' drains open in power-down.
     - wake bench: current from VRET in power-down 0.13 nA at ff_hot (row powerdown_return_current);
       supply 20.7 nA at ff_hot, 20.4 nA of it the dda's folding cascodes (datasheet, Power-down
       and wake-up).
   * - C4
     - ff_hot, Vid = 0: the raised vcn leaves sensor_n's follower about 0.09 V and the output
       cascodes about 0.12 V.
     - margin
     - None kept; a lower vcn, denser output units or a narrower follower each take another margin
       (doc/attempts/follower_1.md to follower_3.md).
     - sensor bench, with the followers now biased as the loop holds them: follower 0.090 V at
       ff_hot (row sensor_n_follower, 0.1 V, missed and listed; the case's estimate was right, and
       the earlier bench's 0.117 V came from PF leaking about 71 nA into xb at Vsg = 0). Crossings:
       0.076 V at sf_hot, 0.090 V at ff_hot_lv, ff_hot_rc_high and ff_hot_vcm_low, and 0.095 V at
       ss_hot (doc/crossings.md), listed. The output cascodes' Vds is printed by no bench.
   * - C5
     - The sensor loops' margin depends on xb's capacitance, which the change raises; worst at full
       scale.
     - test gap
     - The loop bench already runs each sensor at 5, 50 and 100 % of full scale.
     - pm_sensor_n 71.2° and pm_sensor_p 69.3° at worst.
   * - C6
     - The aids: XBP gets at most 0.36 V of Vsg at ss_cold and does little there; XBN cannot help at
       −100 mV, where PF holds xb at X.
     - claim not borne out at −100 mV
     - The wake bench releases at −100 mV too (row wakeup_neg); the dda's faster G slew, not the
       aids, brought that case from 20.3 to 14.8 µs at ss_cold.
     - wakeup_neg 8.3 / 8.7 / 8.0 µs at tt / ss_cold / ff_hot with the release precharge (14.1 /
       14.8 / 6.5 µs before it). Without XBN the +100 mV wake-up took 11 µs at tt and 14 µs at
       ss_cold (schematic, before the dda change).

Also from that review: some of 20 mismatch runs give a pedestal above 100 nA (the least output
within ±2 mV reaches 142 nA at ss_cold), which no row bounds; the cascode lines vcn and vcp now cross from core_support into
rect_core as gate voltages, which we accept because core_support sits beside the core and serves it
alone.

Review of the release repair
----------------------------

The repair of the power-down release adds circuitry (a one-shot in bias and replica precharges in
core_support and bias), so the changed plan was reviewed as the first plan was, from the
specification and the changed plan alone, with device-level cases worked from the kit's models.
Cases 10 and 11 come from the review of the burst budget that preceded the repair. Figures are from
the whole sign-off run of this revision (wake and burst benches at tt, ss_cold and ff_hot) unless
the line names a scratch run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 34

   * - #
     - failing case
     - severity
     - fix
     - run and figure
   * - 10
     - Release at −50 mV: Ib_p's removal at sensor_n's input is live about 2 µs before the 1:1
       mirror delivers Ib_p, so it swallows PF's current and the negative half starts later.
     - misses the 2 % burst budget; sourcing hazard at power-down entry
     - The removal and the mirror's gate line come up together: during the release pulse ibn
       (which feeds the removal) and yp (the mirror's gate) are both precharged to replicas of
       their own diodes. The removal was also tried on the mirror's copy side (p4), which moved
       sensor_p_ratio to 9.15 % and changed no burst figure, so it stays at xb (doc/failures.md,
       Release). Nothing is cut first at power-down entry: every line is clamped by the same pd.
     - burst bench: −50 mV bursts 3.9 / 7.8 / −1.1 % short at tt / ss_cold / ff_hot, +50 mV bursts
       4.9 / 3.1 / 7.3 % (before the repair, against 10·I(VRET) rather than the settled output:
       10.5 / 16.8 / 3.5 % and 2.7 / 6.7 / −0.3 %). The halves still differ, by up to 8.4 points
       at ff_hot; rows burst_charge_pos and burst_charge_neg listed with five attempts
       (doc/attempts/release_1.md to release_5.md). Wake bench: least output from release to 5 µs
       after the next power-down entry −163 / −145 / −138 nA, 0.44 µs after release, not at
       power-down entry (RR6).
   * - 11
     - Holding G inside the gate gap alone leaves the 1:1 gate line's 4.5 µs of dead time.
     - misses the 2 % burst budget
     - Not used as the repair (three forms of it recorded in doc/attempts/release_3.md); the gate,
       cascode and bias lines are driven by replica precharges for 0.8 µs (tt) after release.
     - wake bench: the output stays near zero for 2 to 3 µs after release (4.5 µs before); wake-up
       to 1 % at +100 mV 4.7 / 5.3 / 5.9 µs and at −100 mV 8.3 / 8.7 / 8.0 µs at tt / ss_cold /
       ff_hot (rows wake_fast_pos and wake_fast_neg, 10 µs, met); peak over final 1.58 to 2.45
       (row wake_peak, listed). Bursts as in case 10.
   * - RR1
     - Zero or small input: a precharge of yn to a mid-range level makes the output sink several
       microamps as the pulse ends, a fixed charge in every burst of about 3 to 5 pC, 1.5 to
       2.5 mV of input over 20 µs.
     - charge error at small inputs
     - yn's replica fed about 1 µA, so yn lands near its zero-signal level.
     - Scratch runs (schematic with rect_core extracted, bursts at 0 mV): 0.7 to 1.6 pC more than
       the settled output a burst at tt, 5.7 pC at ss_cold and 8.8 pC at ff_hot, against 6.5 to
       8 pC at tt with yn at mid-range and about 30 pC with the first cut's raw ibn pull-up. No
       row bounds it; the burst bench has no zero-input burst, and the model does not carry it.
   * - RR2
     - The boosted Ib_p sink plus the precharge feed leave yp too low for the negative half, so
       the 1:1 copy puts 0.7 to 1 µA into xb and the output overshoots at −50 mV.
     - overshoot at release (wake_peak)
     - No boosted sink: the raw ibn pull-up is gone and ibn itself is precharged to a replica of
       its diodes; yp's replica sets its level.
     - when the pulse ends yp is 35 mV under its −50 mV level at tt (a scratch run with the internal
       nodes saved), so the 1:1 copy still puts a few tenths of a microampere too many into xb;
       wake bench peak at −100 mV 2.45 / 2.19 / 2.28 at tt / ss_cold / ff_hot (row wake_peak,
       listed), which also carries the dda's release (RR3).
   * - RR3
     - At ±100 mV the precharge diodes hold the lines against the active followers while the pulse
       lasts; G rails and overshoots after the pulse.
     - overshoot at release
     - None beyond the replica levels; the remaining overshoot is the dda's own release (its
       second stage comes up before its load mirror's cascode line and throws G).
     - wake bench peak at +100 mV 1.67 / 2.33 / 1.94 at tt / ss_cold / ff_hot (row wake_peak,
       listed). In a scratch run at tt the dda's release throws G to about 0.1 V and back within
       the first 1.5 µs (doc/attempts/release_4.md and release_5.md).
   * - RR4
     - The pulse's width, C·(VDD − Vm)/I, spreads about 0.45 to 0.77 µs over the corners and the
       capacitor's tolerance, and the lines must land within it.
     - margin
     - The pulse is set by an IREF copy into a 0.65 pF MIM capacitor, so it follows IREF rather
       than a device current.
     - Pulse 0.77 / 0.86 / 0.74 µs at tt / ss_cold / ff_hot with the nominal capacitor (a scratch run with the internal nodes saved); when it ends every line is within
       about 0.15 V of its settled level at +50 mV. The bias bench does not print the pulse, and
       the capacitor's tolerance is not run.
   * - RR5
     - IREF absent or not yet at its level in power-down: the pulse is truncated, stretched or never
       ends.
     - release fault in a system
     - IREF in power-down is an interface requirement, stated in the datasheet's pin table and
       power-down section (the IREF pin draws its 1 µA in power-down as before).
     - Not run: no bench releases with IREF absent.
   * - RR6
     - Sourcing at release: the 10·Ib_n removal comes up in nanoseconds while yn starts from 0 V,
       and the reversed output cascodes pass it to IOUT.
     - misses wake_no_source, startup_no_source
     - Not repaired; five attempts of three approaches recorded (doc/attempts/no_source_1.md to
       no_source_5.md).
     - wake bench: −163 / −145 / −138 nA at tt / ss_cold / ff_hot, 0.44 µs after release, below
       −10 nA for about 1.2 µs, 27 to 30 fC at tt (scratch run); rows wake_no_source and
       startup_no_source listed with five attempts.
   * - RR7
     - A release without a charged timing capacitor: a supply ramp with PD low gives no pulse, and
       very short power-down pulses (50 to 500 ns) give a short or no pulse.
     - slow release in those cases
     - None: without a pulse the lines slew as before the repair, which the 20 µs rows still
       cover at start-up; the capacitor is recharged within tens of ns in power-down.
     - startup bench (supply ramp with PD low): start-up 8.3 / 8.2 / 7.9 µs at tt / ss_cold /
       ff_hot (row startup, 20 µs), least output −47 / −63 / −48 nA (row startup_no_source,
       listed). Power-down pulses under 2 µs are not
       run.
   * - RR8
     - Release at −100 mV from a settled power-down; start-up from a reference rising with the
       supply.
     - fails wake_fast_neg at ff_hot; slower start-up
     - None; the datasheet states the benches' conditions.
     - No bench runs either case.

Review of the gain trim
-----------------------

The production gain trim adds the gain string rtrim with its force and sense trees, the reference
string rref, the comparator cmp, the regulated IREF input and the IREF copy for rref in bias. The
plan for it was reviewed with the burst repair (cases 10 to 14 of that review); cases 12 to 14
belong to the trim. Figures are from the whole sign-off run of this revision unless the line
names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 34

   * - #
     - failing case
     - severity
     - fix
     - run and figure
   * - 12
     - Trimmed gain over 20 mismatch runs: the trim sees the gain resistor only, while the 1:10
       output mirror and (positive half) the 1:1 mirror keep their spread, so |mean| + 3σ of
       1.5 % fails.
     - the plan's trim budget was wrong
     - Budget per half: ±1 % at the corners, |mean| + 3σ ≤ 3 % over 20 runs at tt with today's
       mirrors. The IREF copy for rref enters the trimmed gain one to one as well; its drain is
       held at the pin's voltage, but its weak-inversion pair spreads by about 1 %, which the budget
       did not hold. A larger pair of its own in CAL reached 0.42 % and broke the start-up
       (doc/failures.md, Gain trim); the mismatch rows are listed.
     - trim bench: each half within ±0.35 % of 100 µS at every corner after the search
       (+0.26 / +0.35 % at tt, −0.11 / −0.05 % at ss_cold, −0.14 / −0.04 % at ff_hot); over 20
       runs at tt |mean| + 3σ 5.26 % and 4.82 % (rows trimmed_gain_mismatch_pos and _neg,
       listed), with rref's current against the pin's at σ 0.96 %.
   * - 13
     - ss_cold, tree switches at 0.8 V on 1.71 V: transmission gates drop 18 to 25 mV at full
       scale, which moves X from VRET in both polarities and leaves PF and G short of headroom.
     - misses nonlinearity_neg headroom at ss_cold
     - Force tree of LVT NMOS switches only, 10/0.15 (two fingers), 0.66 kΩ each at ss_cold with
       the source at 0.8 V, six in series; the sense trees take the tap to the dda's VRET input
       and to cmp with no current.
     - dc bench at codes 28, 0 and 63 at ±100 mV: force tree's drop at most 1.45 / 2.58 /
       1.07 mV at tt / ss_cold / ff_hot (row trim_force_drop, 5 mV); at ss_cold G at −100 mV
       0.12 V or more (0.08 V needed), VDD − G at +100 mV 0.21 V or more, NF's Vds 0.46 V and
       PF's Vsd 0.37 V or more; PF 0.31 V at ff_hot. Loop bench: main loop 56.1° or more at code
       0 and 51.0° or more at code 63 over ±50 and ±100 mV, least at ff_hot and −100 mV.
   * - 14
     - The bench's IREF source has 100 MΩ beside it; a diode input at 0.49 to 0.65 V loses 0.5 to
       0.65 % of IREF, which the trim passes into the gain one to one.
     - misses the trimmed-gain budget
     - IREF input regulated at about 0.1 V: an amplifier drives the reference device's gate so that
       the pin sits at an eighth of IREF into 990 kΩ; in power-down the device is a diode again.
       The copy for rref is cascoded, with its drain held at the pin's voltage.
     - trim bench: IREF pin 0.099 / 0.088 / 0.105 V at tt / ss_cold / ff_hot, so the 100 MΩ
       takes 0.09 to 0.11 %; rref's current against the pin's −0.13 / −0.13 / −0.14 %.
   * - T1
     - Calibration current with CMP high: the bench's CMP load of 1 MΩ took 2 µA from VDD when a
       marginal last decision left CMP high after the search (ff_hot, 9.1 µA against 8 µA).
     - bench
     - The microcontroller's input is modelled as 2 pF with 100 MΩ of leakage.
     - trim bench: cal_current 5.3 / 5.0 / 5.9 µA at tt / ss_cold / ff_hot (8 µA).
   * - T2
     - Code change while awake: a binary tree switching four bits at once can open the force path
       for a moment, and CAL switching the comparator and the IREF copy could disturb the main
       path.
     - sourcing hazard
     - None needed.
     - wake bench at +50 mV, code 28 to 40 and back, CAL on and off: the output steps by
       −6.4 % at tt, as Rg goes from 100.0 to 106.9 kΩ, CAL moves it by less than the print's
       resolution, and the least output is +0.30 to +0.39 nA over the corners (row
       mode_no_source); CMP 53 nV or less with CAL low and in power-down with CAL high (row
       cmp_low).
   * - T3
     - The plan put the range needed at 85.2 to 119.6 kΩ (typical sheet), but with the low
       resistor corner at −40 °C the gain string must reach about 121.0 kΩ.
     - trim out of range at one crossing
     - Not built in this revision: a step of 0.61 kΩ with code 27 at 100 kΩ would cover 83.5 to
       122.0 kΩ.
     - `make crossings-trim`: code 63 at ss_cold_rc_low, trimmed gain +0.60 / +0.68 %; codes 1 to
       51 elsewhere (1 at ss_hot); listed as crossing_trim_range.

Noted, not faults
-----------------

- At ff_hot NF and PF still overlap a little at Vid = 0 (about 32 nA of the pedestal; R3 above).
- The whole circuit has about 600 transistors and 640 resistor units with the trim; each
  simulation costs about five times what it did before, which is why the long transients are
  limited to 50 ns steps and the loop bench's operating points take 1 µs steps.
