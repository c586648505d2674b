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

RESULTS_TABLE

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

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit per block, and the top level `titrim` |
| `rtl/` | `titrim_ctrl.sv`, the trim logic |
| `benches/` | ngspice decks, the logic bench and flow script, and the measurement scripts |
| `flow/` | Configuration of the stock OpenROAD flow for the logic |
| `signoff/` | The sign-off configuration, the locked rows and the pending list |
| `tests/` | Tests of the measurement scripts, and `tests/cases/` with the generated detector stimulus |
| `doc/` | Datasheet, design review and design notes |
