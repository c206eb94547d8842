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
1 µs in the wake bench, and −63 nA at start-up (rows wake_no_source and startup_no_source, listed
below).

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

Every figure is from the whole sign-off run of this revision (`signoff run signoff/acarect.toml
--release`, which runs every check of a whole run under the release bars), at
the three corners tt (1.8 V, 27 °C), ss_cold (ss, 1.71 V, −40 °C) and ff_hot (ff, 1.98 V, 85 °C), with
rect_core from its extracted layout (capacitance only) and bias, core_support, dda and rret from
their schematics with estimated wire loads, as each run's cells.spice records. The worst value over
the corners is given. doc/characteristics.md has every row at every corner.

| row | limit | worst | where |
|---|---|---|---|
| nonlinearity, positive half | ≤ 2 %FS | 0.38 %FS | ff_hot |
| nonlinearity, negative half | ≤ 2 %FS | 0.23 %FS | ff_hot |
| slope match | ±1.5 % | −0.09 % | tt |
| slope match, 20 mismatch runs | ±3 % | +1.58 % | tt |
| offset, \|mean\| + 3σ of 20 runs | ≤ 6 mV | 3.46 mV | tt |
| output at +2 mV / −2 mV | ≥ 150 nA | 229 / 234 nA | ss_cold |
| full-scale output | 9.5 … 10.5 µA | 10.08 … 10.10 µA | tt |
| current gain | 9.7 … 10.3 | 10.07 … 10.09 | all |
| wake-up to 1 % | ≤ 20 µs | 5.9 µs | ff_hot |
| start-up to 1 % | ≤ 20 µs | 8.3 µs | tt |
| supply current at 0 / +100 mV | ≤ 120 µA | 44.3 / 46.3 µA | tt |
| power-down current | ≤ 200 nA | 20.7 nA | ff_hot |
| phase margin, main loop at +50 / −50 mV | ≥ 50° | 72.6° / 59.3° | ff_hot |
| phase margin, sensor_p / sensor_n loop | ≥ 50° | 69.3° (ss_cold) / 71.2° (tt) | |
| model against transistors at ±50 mV | ≤ 2 % | 0.17 % | ff_hot |
| 1 kHz sine mean (stretch) | 6.3063 … 6.4337 µA | 6.427 µA | tt |
| common-mode sensitivity (stretch) | ≤ 0.5 % | 0.17 % | ff_hot |
| 100 ms bridge record's charge, model with its release (stretch) | ≤ 2 % | −1.95 % / −10.9 % / +13.0 %, missed at ss_cold and ff_hot | tt / ss_cold / ff_hot |

The project's own rows, in the same run:

| row | limit | worst | where |
|---|---|---|---|
| wake-up to 1 % at −100 mV | ≤ 20 µs | 8.7 µs | ss_cold |
| wake-up to 1 % at +100 mV / −100 mV (fast rows) | ≤ 10 µs | 5.9 µs / 8.7 µs | ff_hot / ss_cold |
| peak output after release over its final value | ≤ 1.10 | 2.45, missed | −100 mV, tt |
| 50 µs burst's charge short of its settled output, +50 / −50 mV | ±2 % | 7.3 % / 7.8 %, missed | ff_hot / ss_cold |
| least output from release to 5 µs after the next power-down entry | ≥ −10 nA | −163 nA, missed | tt |
| least output from the supply ramp to settled | ≥ −10 nA | −63 nA, missed | ss_cold |
| model's burst charge against the transistors' | ±1 % | 0.15 % | ff_hot |
| current drawn from VRET in power-down | ≤ 20 nA | 0.13 nA | ff_hot |
| pedestal at Vid = 0 | 0 … 100 nA | 95.6 nA | ff_hot |
| least output within ±2 mV, each of 20 mismatch runs | ≥ 0 | 23 nA / 5.0 nA | tt / ss_cold |
| the same, mean − 3σ | ≥ 0 | −3.1 nA / −30.4 nA, missed | tt / ss_cold |
| output at ±2 mV less the least output within ±2 mV | ≥ 150 nA | 168 nA | ss_cold |
| branch bending, 20 mismatch runs | ≤ 2 %FS | 0.37 %FS / 0.52 %FS | tt / ss_cold |
| sensor_n's follower Vds | ≥ 0.1 V | 0.090 V, missed | ff_hot |
| main-loop phase margin at ±100 mV and ±5 mV | ≥ 50° | 54.8° | −100 mV, ff_hot |
| loop error at each AC operating point | ±1 mV | −0.39 mV | ff_hot |

The same circuit through the kit's own library: `make kitlib` runs benches/kitlib.sp at tt with
`$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice`, as a user's top-level simulation would,
and prints the full-scale output: 10.34 µA at +100 mV and 10.36 µA at −100 mV (current gain 10.10
and 10.09), against 10.08 and 10.10 µA (current gain 10.08 and 10.07) in the sign-off run at tt.
The 2.6 % is the resistor: that library's res_high_po reads about 317 Ω/□ against the 325 Ω/□ of
the combined models that the sign-off uses. The kitlib run takes every block from its schematic,
rect_core included, with the estimated wire loads of the other blocks.

`signoff run signoff/rect_core.toml` checks the drawn core alone: Magic and KLayout DRC, LVS against
netlists/rect_core.sp and extraction, and the 1:1 mirror's ratio through the extracted core; it ends
SIGNOFF PASS, and its planted layout fault is caught.

Not met, and listed in signoff/pending with their best figures; each of these rows names its
attempt records in doc/attempts/ (out_of_reach in signoff/acarect.toml), and doc/failures.md has
the rest: the release rows (peak 1.6 to 2.5 times the final value, bursts up to 7.8 % short, five
attempts); the output's negative dip at power-down release and start-up (down to −163 nA for
about 1 µs, 27 to 30 fC at tt, five attempts); the pedestal's spread (mean − 3σ −30.4 nA at
ss_cold and −3.1 nA at tt, three attempts); and sensor_n's follower at ff_hot (0.090 V against
0.1 V, three attempts). The crossings outside the sign-off corners are in doc/crossings.md (`make
crossings`); their misses are listed too. The stretch row record_charge gates nothing: its misses
at ss_cold and ff_hot are mostly the untrimmed gain, which follows the resistor.

Release runs of this revision, their last lines:

    signoff run signoff/rect_core.toml --release
    SIGNOFF PASS rect_core: 6 passed; not applicable: lef, rebuilt, goals

    signoff run signoff/acarect.toml --release
    SIGNOFF OPEN acarect (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

The acarect run is open on the rows above that are listed as missed, each out of reach with its
attempts; every other row is met, the planted faults are caught and the locked files match. It is
not signed off.

The model rows come from the model bench (python/acarect/model_bench.py): at each corner it
simulates the transistor circuit once, fits the Verilog-A model's parameters (doc/datasheet.md
lists them), including each half's release from a 50 µs burst at +50 mV and at −50 mV, runs the
model on the same schedule and compares the settled output at ±50 mV and each burst's charge,
then runs the 100 ms bridge record of tests/cases/ on the model, release included.

Planted faults, each a patch in tests/faults/ applied by the sign-off to a copy:

| fault | caught by | figures |
|---|---|---|
| Miller nulling resistor of the dda shorted | pm_main_neg | 40.9 … 44.8° over the corners |
| 1:1 mirror's copy cascode with its gate on VSS instead of vcp (schematic and layout) | sensor_p_ratio | 0.89 … 1.92 % over the corners |
| PF's n-well tied to VDD instead of X (layout, signoff/rect_core.toml) | lvs | |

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

Other targets: `make unit` (pytest only), `make trim-netlists` (netlists/rtrim.sp, rref.sp and their wire loads), `make kitlib` (the whole circuit at tt through the kit's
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
