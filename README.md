# acarect

acarect is a precision full-wave transconductor for mixed-signal microcontrollers on SKY130. It turns
a resistive bridge's differential voltage of up to ±100 mV into a rectified sink current at 100 µS,
10 µA at full scale, for the integrating capacitor of the microcontroller's charge-balancing converter.
The gain is set by a res_high_po gain resistor of about 100 kΩ, both polarities have the same gain,
and a small input gives no dead zone. A six-bit production trim selects a tap of that resistor, and a
calibration mode compares it with a reference string fed by a copy of IREF, so that a test program's
search sets the gain to 80·IREF/VRET, 100 µS, at every corner. Firmware wakes the block for short
bursts, so it settles within 20 µs of power-down release, helped by a one-shot that precharges its
slow bias and mirror lines. Every block is a hand-written transistor-level SPICE netlist on the kit's
devices, sized from gm/ID tables that ngspice sweeps of the kit produce, except the trim's strings and
switch trees, which a short script types out; the rectifier core is drawn by a short gdstk script,
checked and extracted.

## Block diagram

```
 INP ──┐   ┌──────────── dda ────────────┐   G   ┌──────────── rect_core (drawn) ─────────────┐
 INN ──┼──►│ pair A (bridge)             ├──────►│ NF (nfet_01v8_lvt, body X) ─► sensor_p      │
       │   │ pair B (X against VRET)     │       │      sensor_p ─► 1:1 PMOS mirror ─┐         │
 X  ◄──┼───│ folded cascode, Miller stage│       │ PF (pfet_01v8_lvt, body X) ─► sensor_n ◄─┘ │
VRET ──┘   └─────────────────────────────┘       │      sensor_n ─► 1:10 output mirror ─► IOUT│
                                                 └─────────────────────────────────────────────┘
 X ── rtrim: 83.78 kΩ ── T0 ── 0.579 kΩ ── T1 … T63      force tree (TRIM) joins T_code to VRET;
                                                       sense tree (TRIM) joins it to the dda's
                                                       VRET input (sense), which draws no current
 IREF ─► bias: regulated input at about 0.1 V; cascoded currents to dda, rect_core and cmp;
         release one-shot (boost); in CAL a cascoded 1:1 IREF copy into rref's top
 rref: 8·(Rg − r/2) at every code, sense tree (TRIM) ─► cmp ◄── VRET ─► CMP (high: Rg above target)
 core_support: rect_core's cascode lines, power-down clamps, wake-up aids and release precharge
```

The dda drives the tied gates of two complementary source followers whose sources meet at X. The
loop forces V(X) − V(T_code) = Vid, so Vid/Rg flows through the selected length of the gain
resistor, Rg = 83.78 kΩ + code · 0.579 kΩ at the typical sheet, through NF for a positive input and
through PF for a negative one. Each follower's drain enters a flipped-voltage-follower current sensor.
sensor_p's current returns through a 1:1 mirror into sensor_n, whose shunt drives the 1:10 output
mirror. The quiescent currents of the sensors are removed, and 10·Ib_n is removed about 5 % short
below the output cascodes, so the output at Vid = 0 is a small positive pedestal (61 to 96 nA over
the corners). The output still sources briefly at power-down release: down to −163 nA for about
1 µs in the wake bench, and −215 nA at start-up with IREF's source on before the ramp (rows
wake_no_source and startup_no_source, listed below).

At power-down release a one-shot in bias (0.74 to 0.86 µs) joins each slow line (the 1:1
mirror's and sensor_n's gate lines, the cascode line vcp, the core's and the dda's NMOS bias
lines) to a replica diode of its own generator, so that each starts near its operating level
instead of slewing there on a fraction of a microampere. The one-shot is timed by IREF, which must
therefore be present in power-down too.

## Ports

| port | range | function |
|---|---|---|
| VDD, VSS | 1.71 … 1.98 V, 0 V | supply |
| INP, INN | common mode 0.85 … 1.0 V, Vid ±100 mV | bridge input |
| VRET | 0.8 V | return of the gain resistor |
| IREF | 1 µA into the pin, also in power-down; about 0.1 V awake | reference current; times the release one-shot and sets the trimmed gain |
| PD | CMOS, high = off | power-down |
| IOUT | 0.5 V load | sinks 10·\|Vid\|/Rg |
| TRIM[5:0] | CMOS, static | gain code; 0 is the shortest gain resistor, the highest gain; 28 gives 100 kΩ at the typical sheet |
| CAL | CMOS, high = on | calibration: rref, its IREF copy and cmp on; the main path keeps running |
| CMP | CMOS output | high while Rg is above VRET/(8·IREF); low in power-down and with CAL low |

## Results

Every figure is from the whole sign-off run of this revision (`signoff run signoff/acarect.toml`),
at the three corners tt (1.8 V, 27 °C), ss_cold (ss, 1.71 V, −40 °C) and ff_hot (ff, 1.98 V, 85 °C),
with rect_core from its extracted layout (capacitance only) and bias, cmp, core_support, dda, rref
and rtrim from their schematics with estimated wire loads, as each run's cells.spice records. The
specification's rows describe the part at the nominal code 28 (100 kΩ at the typical sheet), so
every bench but the trim bench ties TRIM there. The worst value over the corners is given.
doc/characteristics.md has every row at every corner.

| row | limit | worst | where |
|---|---|---|---|
| nonlinearity, positive half | ≤ 2 %FS | 0.36 %FS | ff_hot |
| nonlinearity, negative half | ≤ 2 %FS | 0.23 %FS | ff_hot |
| slope match | ±1.5 % | −0.09 % | tt |
| slope match, 20 mismatch runs | ±3 % | −1.26 % | tt |
| offset, \|mean\| + 3σ of 20 runs | ≤ 6 mV | 3.57 mV | tt |
| output at +2 mV / −2 mV | ≥ 150 nA | 228 / 233 nA | ss_cold |
| full-scale output | 9.5 … 10.5 µA | 10.08 … 10.10 µA | tt |
| current gain | 9.7 … 10.3 | 10.06 … 10.10 | all |
| wake-up to 1 % | ≤ 20 µs | 5.7 µs | ss_cold |
| start-up to 1 % (+100 mV, IREF's source on before the ramp) | ≤ 20 µs | 8.0 µs | ss_cold |
| supply current at 0 / +100 mV | ≤ 120 µA | 45.4 / 47.3 µA | tt |
| power-down current | ≤ 200 nA | 21.0 nA | ff_hot |
| phase margin, main loop at +50 / −50 mV | ≥ 50° | 64.3° (ss_cold) / 58.0° (ff_hot) | |
| phase margin, sensor_p / sensor_n loop | ≥ 50° | 68.8° / 70.9° | ss_cold |
| model against transistors at ±50 mV | ≤ 2 % | 0.12 % | ff_hot |
| 1 kHz sine mean (stretch) | 6.3063 … 6.4337 µA | 6.428 µA | tt |
| common-mode sensitivity (stretch) | ≤ 0.5 % | 0.17 % | ff_hot |
| 100 ms bridge record's charge, model with its release, trimmed (stretch) | ≤ 2 % | −1.61 % / −2.31 % / −0.70 %, missed at ss_cold | tt / ss_cold / ff_hot |

The project's own rows, in the same run:

| row | limit | worst | where |
|---|---|---|---|
| trimmed gain, each half, after the search | ±1 % | +0.35 % (−, tt); −0.14 % (+, ff_hot) | |
| trimmed gain, \|mean\| + 3σ of 20 runs, + / − | ≤ 3 % | 5.26 % / 4.82 %, missed | tt |
| code found | 1 … 62 | 28 / 13 / 51 | tt / ss_cold / ff_hot |
| supply in CAL less awake | ≤ 8 µA | 5.9 µA | ff_hot |
| IREF pin voltage (trim and bias benches) | ≤ 0.15 V | 0.105 V | ff_hot |
| rref's current against the pin's | ±0.2 % | −0.14 % | ff_hot |
| gain resistor's step, least and largest | 0.3 … 0.8 % | 0.51 % / 0.64 % | ff_hot / ss_cold |
| rref's tap against 8·(Rg − r/2), taps within 0.1 V of VRET | ≤ 0.05 % | 0.028 % | ff_hot |
| force tree's drop at ±100 mV, codes 28, 0, 63 | ≤ 5 mV | 2.58 mV | ss_cold |
| G at −100 mV, codes 28, 0, 63 | ≥ 0.08 V | 0.12 V | ss_cold |
| VDD − G at +100 mV, codes 28, 0, 63 | ≥ 0.12 V | 0.21 V | ss_cold |
| NF's Vds / PF's Vsd at full scale, codes 28, 0, 63 | ≥ 0.35 / 0.25 V | 0.46 / 0.31 V | ss_cold / ff_hot |
| main-loop phase margin at code 0 / 63, ±50 and ±100 mV | ≥ 50° | 56.1° / 51.0° | ff_hot |
| output current gain as a slope, 50 to 100 mV | 10 ± 0.2 % | 10.053, missed | ff_hot |
| comparator offset, \|mean\| + 3σ of 20 runs | ±1.5 mV | 1.21 mV | tt |
| comparator response to half a step | ≤ 4 µs | 2.43 µs | ff_hot |
| least output through a code change and CAL on and off, awake | ≥ −10 nA | +0.30 nA | ss_cold |
| CMP with CAL low, and in power-down with CAL high | ≤ 0.1 V | 53 nV | ff_hot |
| wake-up to 1 % at −100 mV, after a burst and 20 µs of power-down | ≤ 20 µs | 9.0 µs | ss_cold |
| wake-up to 1 % at +100 mV / −100 mV (fast rows), −100 mV after a burst and 20 µs of power-down; failing at ff_hot from a settled power-down | ≤ 10 µs | 5.7 µs / 9.0 µs | ss_cold |
| peak output after release over its final value | ≤ 1.10 | 2.79, missed | +100 mV, ss_cold |
| 50 µs burst's charge short of its settled output, +50 / −50 mV | ±2 % | 7.0 % / 8.0 %, missed | ff_hot / ss_cold |
| least output from release to 5 µs after the next power-down entry | ≥ −10 nA | −163 nA, missed | tt |
| least output from the supply ramp to settled (IREF's source on before the ramp) | ≥ −10 nA | −215 nA, missed | ff_hot |
| model's burst charge against the transistors' | ±1 % | 0.10 % | ff_hot |
| current drawn from VRET in power-down | ≤ 20 nA | 1.4 nA | ff_hot |
| pedestal at Vid = 0 | 0 … 100 nA | 97.7 nA | ff_hot |
| least output within ±2 mV, each of 20 mismatch runs | ≥ 0 | 31 nA / 21 nA | tt / ss_cold |
| the same, mean − 3σ | ≥ 0 | −4.6 nA / −26.9 nA, missed | tt / ss_cold |
| output at ±2 mV less the least output within ±2 mV | ≥ 150 nA | 168 nA | ss_cold |
| branch bending, 20 mismatch runs | ≤ 2 %FS | 0.39 %FS / 0.55 %FS | tt / ss_cold |
| sensor_n's follower Vds | ≥ 0.1 V | 0.090 V, missed | ff_hot |
| main-loop phase margin at ±100 mV and ±5 mV | ≥ 50° | 53.8° | −100 mV, ff_hot |
| loop error at each AC operating point | ±1 mV | −0.40 mV | ff_hot |
| the dda alone in unity feedback | ≥ 60° | 69.7° | ff_hot |

With the trim, each half's gain after the search is within 0.35 % of 100 µS at every corner
(untrimmed, at code 28, it was −9 % at ss_cold and +13 % at ff_hot), and the 100 ms record's charge
came within 2 % at tt and ff_hot. Trimmed at 27 °C, the gain moves by +2.8 % at −40 °C and −3.0 %
at 85 °C with the resistor (trim bench at tt). Over mismatch the trim leaves the mirrors' spread
and adds the spread of the IREF copy that feeds rref (σ 0.96 % in weak inversion at the 0.1 V pin),
so the mismatch rows miss; doc/failures.md (Gain trim) has the three designs tried.

The same circuit through the kit's own library: `make kitlib` runs benches/kitlib.sp at tt with
`$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice`, as a user's top-level simulation would,
and prints the full-scale output: 10.32 µA at +100 mV and 10.34 µA at −100 mV (current gain 10.09
and 10.09), against 10.08 and 10.10 µA (current gain 10.08 and 10.07) in the sign-off run at tt.
The 2.4 % is the resistor: that library's res_high_po reads about 317 Ω/□ against the 325 Ω/□ of
the combined models that the sign-off uses, which the trim would take out. The kitlib run takes
every block from its schematic, rect_core included, with the estimated wire loads of the other
blocks, at code 28.

`signoff run signoff/rect_core.toml` checks the drawn core alone: Magic and KLayout DRC, LVS against
netlists/rect_core.sp and extraction, and the 1:1 mirror's ratio through the extracted core; it ends
SIGNOFF PASS, and its planted layout fault is caught.

Not met, and listed in signoff/pending with their best figures: the release rows (peak up to 2.8
times the final value, bursts up to 8.0 % short, five attempts in doc/attempts/); the output's
negative dip at power-down release (down to −163 nA) and during start-up (down to −215 nA with
IREF's source on before the ramp, −63 nA before the regulated IREF input, five attempts); the
pedestal's spread (mean − 3σ −26.9 nA at ss_cold, three attempts); sensor_n's follower at ff_hot
(0.090 V against 0.1 V, three attempts); the trimmed gain's spread over mismatch (5.26 and 4.82 %
against 3 %) and the output mirror's current gain (+0.53 % at ff_hot against 0.2 %), each with its
attempts in doc/failures.md; the −100 mV wake-up's 10 µs row wake_fast_neg, failing at ff_hot
from a settled power-down and at ss_hot and sf_hot (10.59 and 10.08 µs in the crossing runs of the
revision before the trim). The crossings outside the sign-off corners (doc/crossings.md, `make
crossings`) were last run before the trim; the trim's own benches at those corners are in
doc/crossings_trim.md (`make crossings-trim`), where the search runs out of range at ss_cold_rc_low
(code 63, gain still +0.68 %) and the comparator's switching point sits 3.6 mV high at sf_hot; both
are listed. The stretch row record_charge gates nothing: its miss at ss_cold is the release.

Last lines of the clean-clone run of `.ci/run` (empty HOME, 25 min 26 s on 8 cores), whose figures
equal those above:

    signoff run signoff/rect_core.toml
    SIGNOFF PASS rect_core: 6 passed; not applicable: lef, rebuilt, goals

    signoff run signoff/acarect.toml
    SIGNOFF OPEN acarect (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

The acarect run is open on the rows listed above as missed; every other row is met, the three
planted faults are caught and the locked files match. It is not signed off, and no release run
was made of this revision.

The model rows come from the model bench (python/acarect/model_bench.py): at each corner it runs
the trim bench's search on the transistors, simulates the transistor circuit once at the code
found, fits the Verilog-A model's parameters (doc/datasheet.md lists them), including each half's
release from a 50 µs burst at +50 mV and at −50 mV, runs the model on the same schedule and
compares the settled output at ±50 mV and each burst's charge, then runs the 100 ms bridge record
of tests/cases/ on the model, release included.

Planted faults, each a patch in tests/faults/ applied by the sign-off to a copy:

| fault | caught by | figures |
|---|---|---|
| Miller nulling resistor of the dda shorted | dda_margin_target (the dda bench) | 50.7 / 48.9 / 52.4° at tt / ss_cold / ff_hot against 60° (scratch run on a patched copy) |
| 1:1 mirror's copy cascode with its gate on VSS instead of vcp (schematic and layout) | sensor_p_ratio | 0.89 … 1.92 % over the corners (revision before the trim) |
| TRIM4 and TRIM5 swapped in rref's sense tree | trimmed_gain_pos | code 44 instead of 28 at tt, −8.3 % (scratch run on a patched copy) |
| PF's n-well tied to VDD instead of X (layout, signoff/rect_core.toml) | lvs | |

The whole run of this revision catches all three faults of signoff/acarect.toml.

![Transfer and its error at three corners](doc/transfer.png)

![rect_core layout](doc/rect_core_layout.png)

## Using it

The project needs ngspice 45, OpenVAF (with a linker, ld), the SKY130 kit under `$PDK_ROOT`, Magic, Netgen and KLayout, Python 3.11
with NumPy, Matplotlib, gdstk and pytest, GNU make, and `signoff`, the project's sign-off tool. Only a
last line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that everything
that failed is on the pending list.

    make typical    # the whole circuit at typical: prints its transfer, writes build/typical/transfer_tt.png
    make test       # pytest, the kit-library run, then the layout and the whole sign-off run of both configurations (what CI runs)

Each installs the Python packages it needs with pip when one fails to import, and builds the
layout that the extraction of rect_core reads, so on a fresh clone these two commands are all.

Other targets: `make unit` (pytest only), `make crossings-trim` (the trim's benches at the crossing corners, doc/crossings_trim.md), `make trim-netlists` (netlists/rtrim.sp, rref.sp and their wire loads), `make kitlib` (the whole circuit at tt through the kit's
sky130.lib.spice), `make layout` (build/gds/rect_core.gds), `make signoff`
(layout and sign-off only), `make layout-plot` (doc/rect_core_layout.png), `make crossings` (the
crossing corners, doc/crossings.md), `make tables` (the gm/ID tables), `make datasheet`
(doc/characteristics.md and the datasheet's table from the last whole sign-off run), `make curves`
(the datasheet's PNGs from the last whole sign-off run), `make model`
(build/model/acarect.osdi), `make cases` (the dc bench at ss_cold on a copy with dda tail A drawn
2 % wide, tests/cases/README.md).

The model is an OSDI device: load it with `osdi build/model/acarect.osdi` in ngspice's .spiceinit
and instantiate `Nacarect VDD VSS INP INN VRET IREF PD IOUT acarect_model` with
`.model acarect_model acarect a_pos=... a_neg=... code=...`; each corner's fitted card is
build/signoff/acarect/spec/model/CORNER/parameters.spice after a whole run.

## Files

| path | contents |
|---|---|
| netlists/ | bias, dda, rect_core, core_support, cmp and the top acarect.sp, hand-written; rtrim and rref with their wire loads, typed out by netlists/trim_netlists.py (`make trim-netlists`); estimated wire loads of the undrawn blocks in netlists/wires/ |
| layout/ | rect_core.py, the gdstk script that draws rect_core |
| model/ | acarect.va, the Verilog-A model |
| benches/ | ngspice decks of every row, one short bench per block, and kitlib.sp, the whole circuit through the kit's own library |
| python/acarect/ | gm/ID tables, measurement code, the dc staircase generator, the trim bench and its search, the model bench and its fit, plots and curves, the datasheet tables, the crossings table, the layout picture |
| tables/ | gm/ID tables (generated by python/acarect/gmid.py) |
| signoff/ | the locked limits, the sign-off configurations (acarect, rect_core) and the pending list |
| crossings/ | the configuration of the crossing corners, outside the sign-off |
| tests/ | pytest cases; own inputs in tests/cases/ (the 100 ms bridge record and its generator among them); the planted faults in tests/faults/ |
| doc/ | datasheet, characteristics, crossings, design review, failures; doc/attempts/ holds the attempt records of the rows out of reach |
