# titrim

titrim is the first 1.5-bit stage of a 12-bit, 10 MS/s pipelined ADC for an ultrasound receive chip, built
with sg13_lv devices at 1.2 V on IHP SG13G2. It is a flip-around MDAC with gain 2 that keeps the ratio of its
two capacitors trimmed in the background to 0.02%. A PN sequence swaps the two capacitors, the reference
that the stage adds anyway is the dither, a signal-subtracting delta-sigma polarity detector senses the sign
of the ratio error, and a logic block steps a 7-bit thermometer trim array.

```
 vinp,vinn ──┬─[bootstrap per capacitor]──> C1,C2 ──> summing node ─[OTA + CMFB]─┬──> voutp,voutn (0.5 pF)
             │                        ^ trim array (bridge)                         │
             ├─[sub-ADC ±150 mV, over-range ±625 mV]──> D ─[swap]─ S ───────────────┘
             │                                     ^ PN
             └─[bootstrap]──> [polarity detector: 2Vin, Vres, D·Vref; PN swap; integrator; comparator]──> det_bit
                                                               │
              titrim_ctrl (SystemVerilog): PN, window count, guards, trim code, thermometer lines
```

Every sampling capacitor group has its own bootstrapped switch from the input pin, scaled to its capacitance,
and every top plate is released to vcm by NMOS switches whose gates a clock booster lifts to about vcm + vdd.
The detector's network is a scaled copy of the MDAC's, so that both take the input at the same instant. The
OTA is reset by shorts in p1 and stays off the summing nodes while they sample. The polarity detector is drawn
in Magic (below), and its own benches simulate its extracted layout. A numpy model of the stage
and its trim loop (`model/titrim_model.py`, described in [doc/model.rst](doc/model.rst)) carries the rows that
are too long for transistors, with every parameter taken from block runs at the same corner.

![Polarity detector layout](doc/plots/titrim_detector_layout.png)

## Results

The figures come from the sign-off run that `.ci/run` made in a fresh clone of commit a58b161
(`signoff run` on both configurations). Every block is simulated from its schematic with estimated wire
loads, except the polarity detector, whose extracted layout is simulated in its own benches (detector,
detector_offset, frontend_skew), in the whole-circuit benches (whole_run, whole_window) and in the model's
block runs. The model rows come from the numpy model with each corner's block runs. The worst value is
taken over the row's corners, mismatch samples and cases. No row has been signed off, and the design is
open. The [datasheet](doc/datasheet.rst) gives every row, and `signoff/pending` every miss with its cause.

| Row | Limit | Worst | Status |
|---|---|---|---|
| Residue settling in 45 ns (settle) | at most 0.01 % | 0.0023 % (ff_1v32_85c) | met |
| OTA gain, phase margin, gain out to 0.3 V per side | 80 dB, 60 deg, 80 dB | 81.8 dB, 80.3 deg, 80.2 dB | met |
| Front-end skew, full scale, levels, mismatch (project rows) | at most 10 ps | 6.5, 9.6, 6.6 ps | met |
| Whole circuit, residue error over a full-scale input (main_run) | at most 1.2 mV | 0.59 mV (ff_1v32_85c) | met |
| Power at typical | at most 2.4 mW | 1.85 mW | met |
| Whole circuit, one 32-cycle window steps toward the match (main_window) | 1 | 0 from code 96, which steps away to 97 (tt) | missed |
| Detector sign, 16 steps in 128 cycles with 10 mV offset (detector_sign) | 1 | wrong in 14 of 32 runs | missed |
| Detector offset after the PN swap (drawn detector's own rows) | at most 5 uV | 1313 uV (ff_1v32_85c) | missed |
| Input-referred noise at 85 C (.noise estimate) | at most 100 uV | 121 uV (ss corners) | missed |
| Trim residual after 400,000 conversions (model) | at most 0.02 % | 1.14 % (ff_1v32_85c) | missed |
| Model against the extracted detector (model_agree) | at most 10 % | 28 % | missed |

The trim rows and main_window follow from the detector's offset after the PN swap, which is hundreds of
times its budget. We traced it to the integrator's leak through a 49 dB amplifier while the loop holds it
near the drawn comparator's threshold of about -68 mV, and to switch charge on the integrator's swap nodes
that is not chopped. In the whole circuit this offset outweighs the ratio error of one 32-cycle window, and
both windows step the code up, toward the match from code 32 and away from it from code 96.
`doc/design_notes.rst` records what was tried.

![whole_run at tt](doc/plots/whole_run_tt.png)

## Running it

On a fresh machine of this kind (Debian with the tools listed below), from the repository's root:

```
make setup signoff
make test
```

The first command installs the Python packages, builds the logic for co-simulation and the detector's
layout, and runs `signoff run signoff/titrim.toml`, the sign-off of every row. The second runs the project's
own tests of its measurement scripts. `.ci/run` does both, runs `signoff run` on every configuration in
`signoff/` (the stage, and the drawn detector on its own), prints `signoff/pending`, and prints the CPU time
of every bench and of the whole run. `make crossings` runs each block's shortest bench at the crossings of
the specification's ranges, outside CI. The logic's flow (`ctrl_flow`) takes every core unless
`CTRL_FLOW_CORES` gives fewer, for a machine that others share. `make cases` runs two more whole-circuit
windows outside CI (near Nyquist and beyond full scale), `make plots` and `make results-table` remake the
datasheet's curves and results table from the folders of a sign-off run, and `make regenerate` rewrites the
trim array and its step bench from `cells/generate_trim.py`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` (installed command) | The project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` | Every analog bench |
| Icarus Verilog 13 | The logic in the whole-circuit runs (ngspice `d_cosim`) and the logic bench |
| OpenROAD flow scripts under `$FLOW_HOME` | The logic through the kit's stock flow |
| Python 3 with numpy and pytest | Measurement scripts and their tests |
| GNU time (Debian package `time`) | The CPU time of each ngspice run in CI |
| matplotlib | The datasheet's curves (`make plots`), outside CI |
| Magic 8.3 with the kit's Magic setup | The detector layout, drawn by `layout/titrim_detector.tcl` (`make layout`) |
| KLayout's Python module (`$PYTHON_EXE`) | The layout picture (`make layout-plot`) |

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit per block, and the top level `titrim` |
| `rtl/` | `titrim_ctrl.sv`, the trim logic |
| `benches/` | ngspice decks, the logic bench and flow script, and the measurement scripts |
| `flow/` | Configuration of the stock OpenROAD flow for the logic |
| `layout/` | The Magic script that draws the polarity detector |
| `signoff/` | The sign-off configuration, the locked rows and the pending list |
| `tests/` | Tests of the measurement scripts, and `tests/faults/` with the planted faults |
| `model/` | The numpy model of the stage and its trim loop, and the threshold study |
| `crossings/` | The sign-off configuration with the crossing corners added, for `make crossings` |
| `cases/` | The sign-off configuration with the two whole-circuit cases added, for `make cases` |
| `doc/` | Datasheet, design review and design notes |
