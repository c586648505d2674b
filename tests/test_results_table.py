import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import results_table  # noqa: E402

LOCKED = '''
[[spec]]
name = "settle"
figure = "settle.error_pct"
max = 0.01
unit = "%"
about = "Residue settling"

[[spec]]
name = "trim_residual"
figure = "model_trim.residual_pct"
max = 0.02
unit = "%"
about = "Residual after trim"
'''

OWN = '''include = "signoff/locked.toml"

[[spec]]
name = "detector_sign"
figure = "detector.sign_ok"
min = 1
about = "Detector sign"
'''

TABLE = '''| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residue settling | at most 0.01 | 0.0023 | % | ff_1v32_85c | 0.0001 | 0.0023 | met |
| Residual after trim | at most 0.02 | 0.79 | % | ss_1v08_0c | 0.28 | 0.79 | missed |
| Detector sign | at least 1 | 0 | | tt_1v20_27c sample 2 | 0 | 1 | missed |
'''


def project(tmp_path, table=TABLE):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "locked.toml").write_text(LOCKED)
    (tmp_path / "signoff" / "own.toml").write_text(OWN)
    spec = tmp_path / "spec"
    for bench, netlist in (("settle", "X0 a b c d sg13_lv_nmos w=1u l=1u\n"),
                           ("detector", "X0 a b c d sg13_lv_nmos w=1u l=1u pre_layout=0\n")):
        (spec / bench / "tt_1v20_27c").mkdir(parents=True)
        (spec / bench / "tt_1v20_27c" / "cells.spice").write_text(netlist)
    (spec / "table.md").write_text(table)
    return tmp_path / "signoff" / "own.toml", spec


def cells_of(text, name):
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    return [line.strip()[2:] for line in lines[start + 1:start + 7]]


def test_rows_in_order_with_their_sources(tmp_path):
    config, spec = project(tmp_path)
    text = results_table.results_rst(config, spec, "the test run")
    assert text.index("   * - settle") < text.index("   * - trim_residual") < text.index("   * - detector_sign")
    assert cells_of(text, "settle") == ["at most 0.01 %", "0.0023 %", "ff_1v32_85c", "schematic", "settle", "met"]
    assert cells_of(text, "trim_residual")[3] == "model, block runs with the extracted detector"
    assert cells_of(text, "detector_sign")[:4] == ["at least 1", "0", "tt_1v20_27c sample 2",
                                                   "schematic, detector extracted"]
    assert "the test run" in text.splitlines()[0]


def test_row_missing_from_the_run_fails(tmp_path):
    config, spec = project(tmp_path, TABLE.replace("| Detector sign |", "| Other row |"))
    with pytest.raises(ValueError, match="detector_sign"):
        results_table.results_rst(config, spec, "run")


def test_garbled_table_fails(tmp_path):
    config, spec = project(tmp_path, "| Row | Worst |\n|---|---|\n| a | b | c |\n")
    with pytest.raises(ValueError):
        results_table.results_rst(config, spec, "run")


def test_missing_table_fails(tmp_path):
    config, spec = project(tmp_path)
    (spec / "table.md").unlink()
    with pytest.raises(OSError):
        results_table.results_rst(config, spec, "run")
