"""Writes the trim array cell and the deck of its step bench, whose 127 units and lines repeat."""

import argparse
from pathlib import Path

UNITS = 127


def names(prefix):
    return " ".join(f"{prefix}{index}" for index in range(UNITS))


def trim_cell():
    lines = [
        "* Thermometer trim array of one side through a bridge capacitor, written by cells/generate_trim.py",
        ".subckt titrim_trim a b x",
        f"+ {names('t')}",
        f"+ {names('tb')}",
        "+ vdd vss",
        "",
        "* Bridge capacitor: 6.9 fF against 127 x 2.35 fF plus wiring on the bridge node gives",
        "* 50 aF per unit, 0.01% of C1/C2 per code step",
        "xcb x bridge cap_cmim w=2.1u l=2.1u",
        "",
        "* Estimated wire load of the bridge node",
        "cwbridge bridge vss 20f",
        "",
        "* Units, each its own instance so that each draws its own mismatch",
    ]
    lines += [f"xu{index} bridge a b t{index} tb{index} vdd vss titrim_trim_unit" for index in range(UNITS)]
    lines += [
        ".ends titrim_trim",
        "",
        "* Unit: top plate on the bridge node, bottom plate to a (t = 1) or b (t = 0).",
        "* a and b swing 0.25 to 0.95 V, so each side needs both device types.",
        "* Minimum devices: the unit bottom only has to follow a or b within a phase,",
        "* through a few kilohms into 2.35 fF.",
        ".subckt titrim_trim_unit bridge a b t tb vdd vss",
        "xcu bridge u cap_cmim w=1.2u l=1.2u",
        "xna a t u vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u",
        "xpa a tb u vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u",
        "xnb b tb u vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u",
        "xpb b t u vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u",
        ".ends titrim_trim_unit",
    ]
    return "\n".join(lines) + "\n"


STEP_CONTROL = """
* C1 and C2 (1 pF each) from the bottom plates to the summing node, which the
* OTA holds; a and b are driven from the output and reference side
xc1 x a cap_cmim w=25.8u l=25.8u
xc2 x b cap_cmim w=25.8u l=25.8u
va a 0 dc {bias} ac 1
vb b 0 dc {bias} ac 0
vx x 0 dc {vcm}

xtrim a b x %s %s vdd 0 titrim_trim

.control
set num_threads=1
foreach point 0 64 127
  alterparam code = $point
  reset
  alter @va[acmag] = 1
  alter @vb[acmag] = 0
  ac lin 1 1e6 1e6
  alter @va[acmag] = 0
  alter @vb[acmag] = 1
  ac lin 1 1e6 1e6
end

* Plots ac1 to ac6: a then b driven, at codes 0, 64 and 127
let w = 2*pi*1e6
let ca0 = abs(imag(ac1.vx#branch))/w
let cb0 = abs(imag(ac2.vx#branch))/w
let ca64 = abs(imag(ac3.vx#branch))/w
let cb64 = abs(imag(ac4.vx#branch))/w
let ca127 = abs(imag(ac5.vx#branch))/w
let cb127 = abs(imag(ac6.vx#branch))/w
let r0 = ca0/cb0
let r64 = ca64/cb64
let r127 = ca127/cb127
let step_pct = (r127 - r0)/127*100
let range_pct = (r127 - r0)/2*100
let mid_pct = (r64 - 1)*100
let unit_af = (ca127 - ca0)/127*1e18
let c1_ff = ca0*1e15
echo "c1_ff = $&c1_ff"
echo "step_pct = $&step_pct"
echo "range_pct = $&range_pct"
echo "mid_pct = $&mid_pct"
echo "unit_af = $&unit_af"
.endc
.end
"""


def step_deck():
    lines = [
        "* Trim array step and range from the effective capacitance of a and b to x, written by"
        " cells/generate_trim.py",
        ".param code=0",
        ".param bias=0.6",
        "",
        "* Supply, and the thermometer lines of the present code through 100 ohm",
        "vsup vdd 0 {vdd}",
    ]
    for index in range(UNITS):
        lines += [
            f"vt{index} ts{index} 0 {{(code > {index}) ? vdd : 0}}",
            f"vtb{index} tbs{index} 0 {{(code > {index}) ? 0 : vdd}}",
            f"rt{index} ts{index} t{index} 100",
            f"rtb{index} tbs{index} tb{index} 100",
        ]
    return "\n".join(lines) + "\n" + STEP_CONTROL % (names("t"), names("tb"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell", type=Path, help="where to write titrim_trim.spice")
    parser.add_argument("deck", type=Path, help="where to write trim_step.sp")
    args = parser.parse_args()
    args.cell.write_text(trim_cell())
    args.deck.write_text(step_deck())


if __name__ == "__main__":
    main()
