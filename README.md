# acarect

acarect is a precision full-wave transconductor for mixed-signal microcontrollers on SKY130. It turns
a resistive bridge's differential voltage of up to ±100 mV into a rectified sink current at 100 µS,
10 µA at full scale, for the integrating capacitor of the microcontroller's charge-balancing converter.
The gain is set by one 100 kΩ res_high_po resistor, both polarities have the same gain, and a small
input gives no dead zone. Firmware wakes the block for short bursts, so it settles within 20 µs of
power-down release. Every block is a hand-written transistor-level SPICE netlist on the kit's
devices, sized from gm/ID tables that ngspice sweeps of the kit produce, and the rectifier core is
drawn by a short gdstk script, checked and extracted.

## Block diagram

```
 INP ──┐   ┌──────────── dda ────────────┐   G   ┌──────────── rect_core (drawn) ─────────────┐
 INN ──┼──►│ pair A (bridge)             ├──────►│ NF (nfet_01v8_lvt, body X) ─► sensor_p      │
       │   │ pair B (X against VRET)     │       │      sensor_p ─► 1:1 PMOS mirror ─┐         │
 X  ◄──┼───│ folded cascode, Miller stage│       │ PF (pfet_01v8_lvt, body X) ─► sensor_n ◄─┘ │
VRET ──┘   └─────────────────────────────┘       │      sensor_n ─► 1:10 output mirror ─► IOUT│
 X ── rret (100 kΩ) ── VRET                      └─────────────────────────────────────────────┘
 IREF, PD ─► bias ─► cascoded currents to dda and rect_core
 core_support: rect_core's cascode lines, power-down clamps and wake-up aids
```

The dda drives the tied gates of two complementary source followers whose sources meet at X. The
loop forces V(X) − VRET = Vid, so Vid/R flows through the resistor, through NF for a positive input and
through PF for a negative one. Each follower's drain enters a flipped-voltage-follower current sensor.
sensor_p's current returns through a 1:1 mirror into sensor_n, whose shunt drives the 1:10 output
mirror. The quiescent currents of the sensors are removed, and 10·Ib_n is removed about 5 % short
below the output cascodes, so the output at Vid = 0 is a small positive pedestal (61 to 96 nA over
the corners) and the output cannot source current while the mirror is still coming up.

## Ports

| port | range | function |
|---|---|---|
| VDD, VSS | 1.71 … 1.98 V, 0 V | supply |
| INP, INN | common mode 0.85 … 1.0 V, Vid ±100 mV | bridge input |
| VRET | 0.8 V | return of the gain resistor |
| IREF | 1 µA into the pin | reference current |
| PD | CMOS, high = off | power-down |
| IOUT | 0.5 V load | sinks 10·\|Vid\|/R |

## Results

Every figure is from the whole sign-off run of this revision (`signoff run signoff/acarect.toml
--release`, which runs every check of a whole run under the release bars), at
the three corners tt (1.8 V, 27 °C), ss_cold (ss, 1.71 V, −40 °C) and ff_hot (ff, 1.98 V, 85 °C), with
rect_core from its extracted layout (capacitance only) and bias, core_support, dda and rret from
their schematics with estimated wire loads. The worst value over the corners is given.
doc/characteristics.md has every row at every corner.

| row | limit | worst | where |
|---|---|---|---|
| nonlinearity, positive half | ≤ 2 %FS | 0.38 %FS | ff_hot |
| nonlinearity, negative half | ≤ 2 %FS | 0.23 %FS | ff_hot |
| slope match | ±1.5 % | −0.09 % | tt |
| slope match, 20 mismatch runs | ±3 % | +1.50 % | tt |
| offset, \|mean\| + 3σ of 20 runs | ≤ 6 mV | 3.15 mV | tt |
| output at +2 mV / −2 mV | ≥ 150 nA | 229 / 234 nA | ss_cold |
| full-scale output | 9.5 … 10.5 µA | 10.08 … 10.10 µA | tt |
| current gain | 9.7 … 10.3 | 10.07 … 10.09 | all |
| wake-up to 1 % | ≤ 20 µs | 10.0 µs | ss_cold |
| start-up to 1 % | ≤ 20 µs | 8.3 µs | tt |
| supply current at 0 / +100 mV | ≤ 120 µA | 43.6 / 45.5 µA | tt |
| power-down current | ≤ 200 nA | 20.6 nA | ff_hot |
| phase margin, main loop at +50 / −50 mV | ≥ 50° | 72.7° / 59.3° | ff_hot |
| phase margin, sensor_p / sensor_n loop | ≥ 50° | 69.3° (ss_cold) / 67.8° (ff_hot) | |
| model against transistors at ±50 mV | ≤ 2 % | 0.17 % | ff_hot |
| 1 kHz sine mean (stretch) | 6.3063 … 6.4337 µA | 6.427 µA | tt |
| common-mode sensitivity (stretch) | ≤ 0.5 % | 0.17 % | ff_hot |
| 100 ms bridge record's charge, model (stretch) | ≤ 2 % | +1.4 % / −7.7 % / +14.4 %, missed at ss_cold and ff_hot | tt / ss_cold / ff_hot |

The project's own rows, in the same run:

| row | limit | worst | where |
|---|---|---|---|
| wake-up to 1 % at −100 mV | ≤ 20 µs | 14.8 µs | ss_cold |
| least output from release (or the supply ramp) to settled | ≥ −10 nA | −75 nA, below −10 nA for up to 1.1 µs, missed | tt |
| current drawn from VRET in power-down | ≤ 20 nA | 0.13 nA | ff_hot |
| pedestal at Vid = 0 | 0 … 100 nA | 95.6 nA | ff_hot |
| least output within ±2 mV, each of 20 mismatch runs | ≥ 0 | 0.84 nA / −0.02 nA, missed | tt / ss_cold |
| the same, mean − 3σ | ≥ 0 | +1.0 nA / −13.5 nA, missed | tt / ss_cold |
| output at ±2 mV less the least output within ±2 mV | ≥ 150 nA | 168 nA | ss_cold |
| branch bending, 20 mismatch runs | ≤ 2 %FS | 0.29 %FS / 0.35 %FS | tt / ss_cold |
| main-loop phase margin at ±100 mV and ±5 mV | ≥ 50° | 54.6° | −100 mV, ff_hot |
| loop error at each AC operating point | ±1 mV | −0.39 mV | ff_hot |

`signoff run signoff/rect_core.toml` checks the drawn core alone: Magic and KLayout DRC, LVS against
netlists/rect_core.sp and extraction, and the 1:1 mirror's ratio through the extracted core
(0.09 % worst, ss_cold); it ends SIGNOFF PASS, and its planted layout fault is caught.

Not met, and listed in signoff/pending with their best figures; each of these rows names three
attempt records in doc/attempts/ (out_of_reach in signoff/acarect.toml), and doc/failures.md has the
rest: the pedestal's spread at ss_cold (mean − 3σ −13.5 nA, and one run of 20 at
−0.02 nA); and the output's negative dip at power-down release and start-up, −75 nA and below
−10 nA for 0.3 to 1.1 µs (8 to 34 fC), where the previous revision sourced 0.92 µA for 6 µs. The
crossings outside the sign-off corners are in doc/crossings.md (`make crossings`); two of their
misses are listed too. The stretch row record_charge gates nothing: its misses at ss_cold and
ff_hot are the untrimmed gain, which follows the resistor.

Release runs of this revision, their last lines:

    signoff run signoff/rect_core.toml --release
    SIGNOFF PASS rect_core: 6 passed; not applicable: lef, rebuilt, goals

    signoff run signoff/acarect.toml --release
    SIGNOFF OPEN acarect (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

The acarect run is open on the four rows above (pedestal_3sigma, pedestal_mismatch_cold,
wake_no_source, startup_no_source), each out of reach with its attempts; every other row is met, the
planted faults are caught and the locked files match. It is not signed off.

The model rows come from the model bench (python/acarect/model_bench.py): at each corner it
simulates the transistor circuit once, fits the Verilog-A model's parameters (doc/datasheet.md
lists them), runs the model at the same levels and compares the output at ±50 mV, then runs the
100 ms bridge record of tests/cases/ on the model.

Planted faults, each a patch in tests/faults/ applied by the sign-off to a copy:

| fault | caught by | figures |
|---|---|---|
| Miller nulling resistor of the dda shorted | pm_main_neg | 42.6° at tt |
| 1:1 mirror's copy cascode with its gate on VSS instead of vcp (schematic and layout) | sensor_p_ratio | 1.06 / 1.92 / 0.88 % at tt / ss_cold / ff_hot; the model bench's g₊ moves from 100.29 to 101.92 µS and I0 from 71 to 123 nA at tt |
| PF's n-well tied to VDD instead of X (layout, signoff/rect_core.toml) | lvs | |

![Transfer and its error at three corners](doc/transfer.png)

![rect_core layout](doc/rect_core_layout.png)

## Using it

The project needs ngspice 45, OpenVAF (with a linker, ld), the SKY130 kit under `$PDK_ROOT`, Magic, Netgen and KLayout, Python 3.11
with NumPy, Matplotlib, gdstk and pytest, GNU make, and `signoff`, the project's sign-off tool. Only a
last line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that everything
that failed is on the pending list.

    make typical    # the whole circuit at typical: prints its transfer, writes build/typical/transfer_tt.png
    make test       # pytest, then the layout and the whole sign-off run of both configurations (what CI runs)

Other targets: `make unit` (pytest only), `make layout` (build/gds/rect_core.gds), `make signoff`
(layout and sign-off only), `make layout-plot` (doc/rect_core_layout.png), `make crossings` (the
crossing corners, doc/crossings.md), `make tables` (the gm/ID tables), `make datasheet`
(doc/characteristics.md and the datasheet's table from the last whole sign-off run), `make curves`
(the datasheet's PNGs from the last whole sign-off run and three burst runs), `make model`
(build/model/acarect.osdi), `make cases` (the dc bench at ss_cold on a copy with dda tail A drawn
2 % wide, tests/cases/README.md).

The model is an OSDI device: load it with `osdi build/model/acarect.osdi` in ngspice's .spiceinit
and instantiate `Nacarect VDD VSS INP INN VRET IREF PD IOUT acarect_model` with
`.model acarect_model acarect g_pos=... g_neg=...`; each corner's fitted card is
build/signoff/acarect/spec/model/CORNER/parameters.spice after a whole run.

## Files

| path | contents |
|---|---|
| netlists/ | bias, dda, rect_core, core_support, rret and the top acarect.sp; estimated wire loads of the undrawn blocks in netlists/wires/ |
| layout/ | rect_core.py, the gdstk script that draws rect_core |
| model/ | acarect.va, the Verilog-A model |
| benches/ | ngspice decks of every row and one short bench per block |
| python/acarect/ | gm/ID tables, measurement code, the dc staircase generator, the model bench and its fit, plots and curves, the datasheet tables, the crossings table, the layout picture |
| tables/ | gm/ID tables (generated by python/acarect/gmid.py) |
| signoff/ | the locked limits, the sign-off configurations (acarect, rect_core) and the pending list |
| crossings/ | the configuration of the crossing corners, outside the sign-off |
| tests/ | pytest cases; own inputs in tests/cases/ (the 100 ms bridge record and its generator among them); the planted faults in tests/faults/ |
| doc/ | datasheet, characteristics, crossings, design review, failures |
