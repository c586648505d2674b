# titrim

titrim is the first 1.5-bit stage of a 12-bit, 10 MS/s pipelined ADC for an ultrasound receive chip, built
with sg13_lv devices at 1.2 V on IHP SG13G2. It is a flip-around MDAC with gain 2 that keeps the ratio of its
two capacitors trimmed in the background to 0.02%. A PN sequence swaps the two capacitors, the reference
that the stage adds anyway is the dither, a signal-subtracting delta-sigma polarity detector senses the sign
of the ratio error, and a logic block steps a 7-bit thermometer trim array.

```
 vinp,vinn ──┬─[bootstrap]──> C1,C2 ──> summing node ─[OTA + CMFB]─┬──> voutp,voutn (0.5 pF next stage)
             │                   ^ trim array (bridge)              │
             ├─[sub-ADC ±150 mV, over-range ±625 mV]──> D ─[swap]─ S ┘
             │                                     ^ PN
             └─[polarity detector: 2Vin, Vres, D·Vref; PN swap; integrator; comparator]──> det_bit
                                                               │
              titrim_ctrl (SystemVerilog): PN, window count, guards, trim code, thermometer lines
```

## Results

All figures below come from the schematic with estimated wire loads, in the sign-off run that `.ci/run`
made on commit 51a058b (`signoff run signoff/titrim.toml`). That run ended SIGNOFF FAIL, because the two
whole-circuit misses (main_window and main_run) were not yet in `signoff/pending`. Every missed row now stands
there with its reason, and no row has been signed off: the design is open. The last two columns give the worst value over the
row's corners, samples and cases, and where it fell.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Residue settling after a full-scale step (settle) | at most 0.01 % | 0.069 % | ss_1v08_0c | missed (tt 0.0045 %) |
| OTA DC gain (ota_gain) | at least 80 dB | 80.9 dB | ss_1v08_85c | met |
| OTA phase margin in the amplify-phase loop (ota_pm) | at least 60 deg | 73.7 deg | ff_1v32_85c | met |
| OTA gain over outputs out to 0.3 V per side (ota_gain_swing, project row) | at least 80 dB | 73.6 dB | ss_1v08_85c | missed |
| OTA common-mode loop phase margin (cmfb_pm) | at least 45 deg | 45.5 deg | ff_1v32_85c | met |
| Offset sigma of the +150 mV comparator (comp_offset_hi) | at most 15 mV | 4.54 mV | tt, 30 samples | met |
| Offset sigma of the -150 mV comparator (comp_offset_lo) | at most 15 mV | 5.38 mV | tt, 30 samples | met |
| Offset sigma of the over-range comparators (ovr_offset_hi, ovr_offset_lo, project rows) | at most 6 mV | 3.96 mV | tt, 30 samples | met |
| Detector sign for 16 steps in 128 cycles with 10 mV offset (detector_sign) | 1 | 0 in 6 of 32 runs | tt, ss_1v08_0c, ff_1v32_85c | missed |
| Detector integrator loop phase margin (det_ota_pm) | at least 60 deg | 75.9 deg | ss_1v08_0c | met |
| Input-referred noise at 85 C, .noise estimate (noise) | at most 100 uV | 141 uV | ff_1v32_85c | missed |
| Power at typical (power) | at most 2.4 mW | 1.66 mW | tt, both trim starts | met |
| Whole circuit, one 32-cycle window steps toward the match (main_window) | 1 | 0 | tt, trim_start 32 | missed (trim_start 96 met) |
| Whole circuit, residue error over a full-scale input (main_run) | at most 1.2 mV | 2.00 mV | ss_1v08_0c | missed (tt 0.31 mV) |
| Logic bench failures and unknowns after reset (logic_bench, logic_reset) | 0 | 0 | Icarus | met |
| Logic routing violations and worst slack with 5% derate (logic_route, logic_slack) | 0, at least 0 ns | 0, 0.043 ns | fast corner hold | met |
| Residual ratio error after trim (trim_residual) and model agreement (model_agree) | 0.02 %, 10 % | not measured | | the model is not built yet |

![whole_run at tt](doc/plots/whole_run_tt.png)

The plot comes from `doc/plots/plot_whole_run.py` on the whole_run result at tt_1v20_27c of a `signoff sim` run of the same netlist (schematic).

## Running it

On a fresh machine of this kind (Debian with the tools listed below), from the repository's root:

```
make setup signoff
make test
```

The first command installs the Python packages, builds the logic for co-simulation and the detector's
stimulus, and runs `signoff run signoff/titrim.toml`, the sign-off of every row. The second runs the
project's own tests of its measurement scripts. `.ci/run` does both and prints `signoff/pending`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` (installed command) | The project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` | Every analog bench |
| Icarus Verilog 13 | The logic in the whole-circuit runs (ngspice `d_cosim`) and the logic bench |
| OpenROAD flow scripts under `$FLOW_HOME` | The logic through the kit's stock flow |
| Python 3 with numpy and pytest | Measurement scripts, stimulus generator, tests |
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
| `tests/` | Tests of the measurement scripts, and `tests/cases/` with the generated detector stimulus |
| `doc/` | Datasheet, design review and design notes |
