import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Stand-in sub-ADC with known thresholds, latched on the rising edge of lat as the real one is
STAND_IN = """
.subckt titrim_subadc vinp vinn vrefp vrefn vcm p1 p1_n p1e p1e_n lat lat_n d_hi d_lo ovr vdd vss
bhi hi 0 v = v(vinp) - v(vinn) > {hi} ? 1 : 0
blo lo 0 v = v(vinp) - v(vinn) < {lo} ? 1 : 0
bovr over 0 v = (v(vinp) - v(vinn) > {over_hi}) || (v(vinp) - v(vinn) < {over_lo}) ? 1 : 0
aclk [lat hi lo over] [dclk dhi dlo dover] tologic
.model tologic adc_bridge in_low=0.5 in_high=0.5
alathi dhi dclk nul nul qhi nqhi latch
alatlo dlo dclk nul nul qlo nqlo latch
alatov dover dclk nul nul qov nqov latch
.model latch d_dff
anul nul zero
.model zero d_pulldown
aout [qhi qlo qov] [d_hi d_lo ovr] toanalog
.model toanalog dac_bridge out_low=0 out_high=1.2
.ends
"""


def run_search(tmp_path, hi, lo, over_hi, over_lo):
    deck = (ROOT / "benches" / "comp_offset.sp").read_text().split("\n")
    subadc = STAND_IN.format(hi=hi, lo=lo, over_hi=over_hi, over_lo=over_lo)
    text = "\n".join([deck[0], ".param vdd=1.2 vrefp=0.9 vrefn=0.3 vcm=0.6", subadc] + deck[1:])
    (tmp_path / "search.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600)
    figures = dict(re.findall(r"^(offset_\w+_mv)\s*=\s*(\S+)", result.stdout, re.M))
    assert len(figures) == 4, result.stdout[-2000:] + result.stderr[-2000:]
    return {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("offsets", [(7.3, -4.1, 2.2, -5.6), (-11.0, 9.7, -3.3, 4.4)])
def test_search_finds_known_thresholds(tmp_path, offsets):
    hi, lo, over_hi, over_lo = offsets
    figures = run_search(tmp_path, 0.150 + hi / 1e3, -0.150 + lo / 1e3, 0.625 + over_hi / 1e3,
                         -0.625 + over_lo / 1e3)
    assert figures["offset_hi_mv"] == pytest.approx(hi, abs=0.5)
    assert figures["offset_lo_mv"] == pytest.approx(lo, abs=0.5)
    assert figures["offset_ovr_hi_mv"] == pytest.approx(over_hi, abs=0.5)
    assert figures["offset_ovr_lo_mv"] == pytest.approx(over_lo, abs=0.5)
