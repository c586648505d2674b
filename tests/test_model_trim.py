import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import model_trim  # noqa: E402
import spice_run  # noqa: E402
import titrim_model as model  # noqa: E402

CASES = ROOT / "tests" / "cases"


def netlist(units=127, bridge="w=2.1u l=2.1u"):
    """Netlist with the three subcircuits that the model reads, the detector as an extraction writes it."""
    lines = [".subckt titrim_mdac c1p c2p c1n c2n xp xn",
             "Xc1p xp c1p cap_cmim w=25.76u l=25.76u",
             "Xc2p xp c2p cap_cmim w=25.76u l=25.76u", ".ends titrim_mdac",
             ".subckt titrim_trim a b x", f"xcb x bridge cap_cmim {bridge}", "cwbridge bridge vss 20f"]
    lines += [f"xu{i} bridge a b t{i} tb{i} vdd vss titrim_trim_unit" for i in range(units)]
    lines += [".ends titrim_trim",
              ".subckt titrim_trim_unit bridge a b t tb vdd vss", "xcu bridge u cap_cmim w=1.2u l=1.2u",
              "xna a t u vss sg13_lv_nmos w=0.3u l=0.13u", ".ends titrim_trim_unit",
              ".subckt titrim_detector binp binn tp tn",
              "X1 vss vss cap_cmim l=14.1u w=14.1u",
              "X2 tp binp cap_cmim l=14.1u w=14.1u", "X3 binp tp cap_cmim l=14.1u w=14.1u",
              "X4 tn binn cap_cmim l=14.1u w=14.1u", "X5 tn binn cap_cmim l=14.1u w=14.1u",
              "X6 tp bresp cap_cmim l=14.1u w=14.1u", "X7 tn bresn cap_cmim l=14.1u w=14.1u",
              "X8 tp bdacp cap_cmim l=14.1u w=14.1u", "X9 tn bdacn cap_cmim l=14.1u w=14.1u",
              "X10 x1 y1 cap_cmim l=14.1u w=14.1u", "X11 x2 y2 cap_cmim l=14.1u w=14.1u",
              "X12 fa fb cap_cmim l=2.4u w=2.4u",
              "Cw0 tp vss 60e-15", "Cw1 tp binp 30e-15", "Cw2 tn vss 70e-15",
              "Cw3 fa fb 4e-15", "Cw4 fa vss 10e-15", "Cw5 fb fadrv 6e-15", "Cw6 fa fa2 5e-15",
              ".ends titrim_detector"]
    return "\n".join(lines) + "\n"


def test_netlist_geometry():
    geometry = model_trim.netlist_geometry(netlist())
    assert geometry["c1"] == [(25.76e-6, 25.76e-6)]
    assert len(geometry["units"]) == 127
    assert geometry["bridge"] == [(2.1e-6, 2.1e-6)]
    assert geometry["bridge_wiring"] == pytest.approx(20e-15)
    assert len(geometry["detector_input"]) == 4
    assert geometry["detector_top_wiring"] == pytest.approx(0.5 * (90e-15 + 70e-15))
    assert geometry["detector_feedback_coupling"] == pytest.approx(4e-15)
    assert geometry["detector_feedback_wiring"] == pytest.approx(16e-15)


def test_missing_trim_unit_fails():
    with pytest.raises(ValueError, match="126 trim units"):
        model_trim.netlist_geometry(netlist(units=126))


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="titrim_mdac"):
        model_trim.netlist_geometry(netlist().replace("titrim_mdac", "other"))


def test_capacitor_values_by_geometry():
    geometry = model_trim.netlist_geometry(netlist())
    order = model_trim.geometry_order(geometry)
    per_area = {pair: 1.5e-3 * pair[0] * pair[1] for pair in order}
    figures = {f"cap{index}": per_area[pair] for index, pair in enumerate(order)}
    values = model_trim.capacitor_values(geometry, figures, order)
    assert values["c1"] == pytest.approx(1.5e-3 * 25.76e-6 ** 2)
    assert values["trim_unit"] == pytest.approx(1.5e-3 * 1.2e-6 ** 2)
    assert values["detector_feedback"] == pytest.approx(1.5e-3 * 2.4e-6 ** 2 + 4e-15)


def test_spice_values():
    assert spice_run.spice_value("20f") == pytest.approx(20e-15)
    assert spice_run.spice_value("14.1u") == pytest.approx(14.1e-6)
    assert spice_run.spice_value("1.5meg") == pytest.approx(1.5e6)
    assert spice_run.spice_value("6.78e-15") == pytest.approx(6.78e-15)
    with pytest.raises(ValueError):
        spice_run.spice_value("w=2u")


def test_figures_of_a_log():
    log = "offset_hi_mv = -1.25\nnoise\n  dc_gain_db = 8.2e+01\npm_deg = nan\n"
    assert spice_run.read_figures(log) == {"offset_hi_mv": -1.25, "dc_gain_db": 82.0}


def test_detector_offset_deck_is_required(tmp_path):
    with pytest.raises(FileNotFoundError, match="detector_offset.sp is missing"):
        model_trim.require_detector_offset(str(tmp_path))


def test_block_runs_stop_without_the_detector_offset_deck(tmp_path):
    with pytest.raises(FileNotFoundError, match="offset after the PN swap"):
        model_trim.block_runs(str(tmp_path), "header.spice", "cells.spice", str(tmp_path))


def test_main_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_DIR"):
        model_trim.main(["--rtl", str(CASES / "titrim_ctrl_thresholds.sv")])


def block_results(offset_hi_mv=5.0, beta_gbw_mhz=80.0, ugf_mhz=160.0):
    return {"values": {"c1": 1e-12, "c2": 1e-12, "offset_after": 2e-6, "offset_before": -9e-3},
            "ota": {"dc_gain_db": 80.0, "beta_gbw_mhz": beta_gbw_mhz, "ugf_mhz": ugf_mhz, "pm_deg": 80.0},
            "comparators": {"offset_hi_mv": offset_hi_mv, "offset_lo_mv": -3.0, "offset_ovr_hi_mv": 1.0,
                            "offset_ovr_lo_mv": 2.0},
            "noise": {"sampled_uv": 70.0, "amplify_zero_uv": 90.0, "amplify_high_uv": 95.0},
            "skew": {"skew": -12e-12}}


def test_stage_figures_from_block_runs():
    environment = {"SIGNOFF_VREFP": "0.9", "SIGNOFF_VREFN": "0.3", "SIGNOFF_TEMP": "85"}
    values = model_trim.stage_figures(block_results(), environment)
    assert values["threshold_hi"] == pytest.approx(0.155)
    assert values["threshold_lo"] == pytest.approx(-0.153)
    assert values["overrange_lo"] == pytest.approx(-0.623)
    assert values["beta"] == pytest.approx(0.5)
    assert values["ota_gain"] == pytest.approx(1e4)
    assert values["skew"] == pytest.approx(-12e-12)
    assert values["temperature"] == pytest.approx(358.15)
    assert values["vref"] == pytest.approx(0.6)
    # the worse amplify-phase case, and the sampled part as simulated
    assert values["amplify_noise"] == pytest.approx(95e-6)
    assert values["sampled_noise"] == pytest.approx(70e-6)
    model.Stage(**values)


def test_implausible_feedback_factor_fails():
    environment = {"SIGNOFF_VREFP": "0.9", "SIGNOFF_VREFN": "0.3", "SIGNOFF_TEMP": "27"}
    with pytest.raises(ValueError, match="feedback factor"):
        model_trim.stage_figures(block_results(ugf_mhz=40.0), environment)


def test_figures_that_are_not_numbers_fail(capsys):
    with pytest.raises(ValueError, match="residual_pct"):
        model_trim.print_figures({"residual_pct": math.nan})


def run_with_figures(tmp_path, capsys, **changes):
    values = json.loads((CASES / "model_figures.json").read_text())
    values.update(changes)
    (tmp_path / "figures.json").write_text(json.dumps(values))
    model_trim.main(["--figures", str(tmp_path / "figures.json"), "--rtl", str(CASES / "titrim_ctrl_thresholds.sv")])
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: float(value) for name, value in lines}


def test_trim_from_block_figures(tmp_path, capsys):
    figures = run_with_figures(tmp_path, capsys)
    assert figures["trim_step_pct"] == pytest.approx(0.01, rel=0.05)
    assert figures["trim_range_pct"] == pytest.approx(0.635, rel=0.05)
    assert figures["residual_pct"] < 0.05
    assert 150_000 < figures["conversions_to_target"] < 400_000
    assert figures["idle_code_steps"] == 0
    assert figures["drift_residual_pct"] < 0.05


def test_a_large_offset_after_the_swap_moves_the_residual(tmp_path, capsys):
    figures = run_with_figures(tmp_path, capsys, offset_after=-100e-6)
    assert figures["residual_pct"] > 0.05


def test_a_leaking_integrator_moves_the_residual(tmp_path, capsys):
    figures = run_with_figures(tmp_path, capsys, detector_loop_gain=50.0)
    assert figures["residual_pct"] > 0.03


def test_garbled_figures_fail(tmp_path):
    (tmp_path / "figures.json").write_text(json.dumps({"c1": 1e-12, "capacitance": 2}))
    with pytest.raises(TypeError):
        model_trim.main(["--figures", str(tmp_path / "figures.json"), "--rtl",
                         str(CASES / "titrim_ctrl_thresholds.sv")])


def test_measurement_script_figures(tmp_path):
    script = tmp_path / "measure.py"
    script.write_text("import os\nprint('offset_signed_uv = -3.5')\nprint('folder', os.environ['SIGNOFF_DIR'])\n")
    figures = spice_run.post(str(script), str(tmp_path), str(tmp_path), "measure", ["offset_signed_uv"])
    assert figures["offset_signed_uv"] == pytest.approx(-3.5)
    assert str(tmp_path) in (tmp_path / "measure.log").read_text()


def test_measurement_script_without_its_figure_fails(tmp_path):
    script = tmp_path / "measure.py"
    script.write_text("print('offset_uv = 3.5')\n")
    with pytest.raises(RuntimeError, match="offset_signed_uv"):
        spice_run.post(str(script), str(tmp_path), str(tmp_path), "measure", ["offset_signed_uv"])


def test_failing_measurement_script_fails(tmp_path):
    script = tmp_path / "measure.py"
    script.write_text("raise SystemExit(2)\n")
    with pytest.raises(RuntimeError, match="exited with 2"):
        spice_run.post(str(script), str(tmp_path), str(tmp_path), "measure", [])


def test_ngspice_run_and_its_figures(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet out = v(b)\n"
                    'echo "out_v = $&out"\n.endc\n.end\n')
    assert spice_run.run(str(deck), str(tmp_path), "divider", ["out_v"])["out_v"] == pytest.approx(0.75)
    with pytest.raises(RuntimeError, match="gain_db"):
        spice_run.run(str(deck), str(tmp_path), "divider", ["gain_db"])


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nv1 a 0 1\nx1 a 0 missing_cell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(RuntimeError):
        spice_run.run(str(deck), str(tmp_path), "broken", [])


def test_threshold_study_table(capsys):
    import threshold_study
    threshold_study.main([str(CASES / "model_figures.json"), "--rtl", str(CASES / "titrim_ctrl_thresholds.sv"),
                          "--thresholds", "4,32", "--seeds", "1"])
    rows = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| ") and line[2].isdigit()]
    assert [row.split("|")[1].strip() for row in rows] == ["4", "32"]
    for row in rows:
        worst = float(row.split("|")[2])
        assert 0.0 < worst < 0.05


def test_threshold_study_without_figures_fails(tmp_path):
    import threshold_study
    with pytest.raises(FileNotFoundError):
        threshold_study.main([str(tmp_path / "missing.json"), "--rtl", str(CASES / "titrim_ctrl_thresholds.sv")])


def test_capacitor_values_of_the_detector_alone():
    geometry = model_trim.detector_geometry(netlist())
    order = model_trim.geometry_order(geometry)
    figures = {f"cap{index}": 1.5e-3 * pair[0] * pair[1] for index, pair in enumerate(order)}
    values = model_trim.capacitor_values(geometry, figures, order)
    assert "c1" not in values
    assert values["detector_integrating"] == pytest.approx(1.5e-3 * 14.1e-6 ** 2)


def test_trim_values_alone():
    geometry = model_trim.trim_geometry(netlist())
    order = model_trim.geometry_order(geometry)
    figures = {f"cap{index}": 1.5e-3 * pair[0] * pair[1] for index, pair in enumerate(order)}
    values = model_trim.capacitor_values(geometry, figures, order)
    assert "detector_unit" not in values
    assert values["bridge"] == pytest.approx(1.5e-3 * 2.1e-6 ** 2)


def test_range_mode_prints_the_array_range(tmp_path, monkeypatch, capsys):
    (tmp_path / "netlist.spice").write_text(netlist())
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "netlist.spice")):
        monkeypatch.setenv(name, str(value))

    def capacitors(deck, folder, name, figures):
        order = model_trim.geometry_order(model_trim.trim_geometry(netlist()))
        return {f"cap{index}": 1.5e-3 * pair[0] * pair[1] for index, pair in enumerate(order)}

    monkeypatch.setattr(spice_run, "run", capacitors)
    model_trim.main(["--range"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    geometry = model_trim.trim_geometry(netlist())
    order = model_trim.geometry_order(geometry)
    values = model_trim.capacitor_values(geometry, capacitors(None, None, None, None), order)
    stage = model.Stage(**values)
    assert float(printed["trim_range_pct"]) == pytest.approx(100 * model.trim_range(stage), rel=1e-4)
    assert 0.5 < float(printed["trim_range_pct"]) < 0.8


def test_range_mode_without_a_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    with pytest.raises(RuntimeError, match="SIGNOFF_NETLIST"):
        model_trim.main(["--range"])


def test_threshold_study_loop_gain_replaces_the_measured_leak(tmp_path, capsys):
    import threshold_study
    values = json.loads((CASES / "model_figures.json").read_text())
    values["detector_leak"] = 0.02
    figures = tmp_path / "figures.json"
    figures.write_text(json.dumps(values))
    threshold_study.main([str(figures), "--rtl", str(CASES / "titrim_ctrl_thresholds.sv"), "--thresholds", "32",
                          "--seeds", "1", "--detector-loop-gain", "999", "--comparator-threshold-mv", "-5"])
    heading = capsys.readouterr().out.splitlines()[0]
    assert "leak 0.1% per cycle" in heading
    assert "threshold -5 mV" in heading
