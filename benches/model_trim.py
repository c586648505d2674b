"""Residual ratio error of the background trim, from the model with this corner's block figures."""

import argparse
import json
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import frontend_skew  # noqa: E402
import noise_total  # noqa: E402
import spice_run  # noqa: E402
import titrim_model as model  # noqa: E402

DETECTOR_OFFSET_DECK = "benches/detector_offset.sp"
DETECTOR_OFFSET_SCRIPT = "benches/detector_offset.py"
RTL = "rtl/titrim_ctrl.sv"
START = 0.005
TARGET = 2e-4
SETTLED = 400_000
CONVERSIONS = 1_200_000
SEEDS = tuple(range(1, 9))
FREQUENCIES = (0.41e6, 1.07e6, 1.93e6, 2.71e6, 3.29e6, 4.13e6, 4.61e6, 4.9e6)
# The specification's output swing, 0.25 to 0.95 V per side at 1.08 V
SWING = 0.7
# Devices are silent in an ngspice transient, so the comparators' noise is this estimate
COMPARATOR_NOISE = 1e-3


# Capacitors of the netlist

def cap_instances(lines):
    """(first node, second node, w, l) of every cap_cmim instance, and other capacitors as (nodes, value)."""
    mims, others = [], []
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[3] == "cap_cmim":
            values = spice_run.parameters(words[4:])
            mims.append((words[1], words[2], spice_run.spice_value(values["w"]), spice_run.spice_value(values["l"])))
        elif words[0][0] in "cC" and len(words) >= 4:
            others.append(((words[1], words[2]), spice_run.spice_value(words[3])))
    return mims, others


def pick(mims, pairs, what):
    found = [(w, l) for a, b, w, l in mims if (a, b) in pairs or (b, a) in pairs]
    if not found:
        raise ValueError(f"no {what} capacitor in the netlist")
    return found


def detector_geometry(text):
    """Capacitor geometries of the detector and the wiring on its top plates."""
    detector, detector_other = cap_instances(spice_run.subcircuit(text, "titrim_detector"))
    wiring = {"tp": 0.0, "tn": 0.0, "fa": 0.0, "fb": 0.0}
    coupling = 0.0
    for nodes, value in detector_other:
        if set(nodes) == {"fa", "fb"}:
            coupling += value
            continue
        for node in wiring:
            # the p2 switch shorts fa to fa2 and fb to fb2, so wiring between them carries no charge
            if node in nodes and not set(nodes) <= {"fa", "fb", "fa2", "fb2"}:
                wiring[node] += value
    return {
        "detector_input": pick(detector, {("tp", "binp"), ("tn", "binn")}, "detector input"),
        "detector_residue": pick(detector, {("tp", "bresp"), ("tn", "bresn")}, "detector residue"),
        "detector_dac": pick(detector, {("tp", "bdacp"), ("tn", "bdacn")}, "detector DAC"),
        "detector_integrating": pick(detector, {("x1", "y1"), ("x2", "y2")}, "integrating"),
        "detector_feedback": pick(detector, {("fa", "fb")}, "detector feedback"),
        "detector_top_wiring": 0.5 * (wiring["tp"] + wiring["tn"]),
        "detector_feedback_wiring": wiring["fa"] + wiring["fb"],
        "detector_feedback_coupling": coupling,
    }


def trim_geometry(text):
    """Capacitor geometries of C1, C2 and the trim array, and the wiring on its bridge node."""
    mdac, _ = cap_instances(spice_run.subcircuit(text, "titrim_mdac"))
    trim_lines = spice_run.subcircuit(text, "titrim_trim")
    trim, trim_other = cap_instances(trim_lines)
    unit, _ = cap_instances(spice_run.subcircuit(text, "titrim_trim_unit"))
    unit = [(w, l) for a, b, w, l in unit if "bridge" in (a, b)]
    if len(unit) != 1:
        raise ValueError(f"{len(unit)} capacitors on the bridge node in titrim_trim_unit, 1 expected")
    # each instance of the unit subcircuit on the bridge node is one unit
    units = unit * sum(1 for line in trim_lines
                       if line.split()[-1] == "titrim_trim_unit" and line.split()[1] == "bridge")
    if len(units) != model.TRIM_UNITS:
        raise ValueError(f"{len(units)} trim units in the netlist, {model.TRIM_UNITS} expected")
    return {
        "c1": pick(mdac, {("xp", "c1p")}, "C1"),
        "c2": pick(mdac, {("xp", "c2p")}, "C2"),
        "bridge": pick(trim, {("x", "bridge")}, "bridge"),
        "units": units,
        "bridge_wiring": sum(value for nodes, value in trim_other if "bridge" in nodes),
    }


def netlist_geometry(text):
    """Capacitor geometries of the MDAC, the trim array and the detector, and the wiring that matters."""
    geometry = trim_geometry(text)
    geometry.update(detector_geometry(text))
    return geometry


def geometry_order(geometry):
    return sorted({pair for pairs in geometry.values() if isinstance(pairs, list) for pair in pairs})


def capacitance_deck(geometries, header, path):
    """A deck that measures one cap_cmim of each geometry at 1 MHz, at this corner."""
    lines = ["* cap_cmim values at this corner", f".include {header}"]
    control = [".control", "set num_threads=1", "ac lin 1 1e6 1e6"]
    for index, (w, l) in enumerate(geometries):
        lines += [f"vcap{index} node{index} 0 dc 0 ac 1", f"xcap{index} node{index} 0 cap_cmim w={w:.6g} l={l:.6g}"]
        control += [f"let cap{index} = abs(imag(i(vcap{index})))/(2*pi*1e6)", f'echo "cap{index} = $&cap{index}"']
    with open(path, "w") as handle:
        handle.write("\n".join(lines + control + [".endc", ".end"]) + "\n")
    return path


def capacitor_values(geometry, figures, order):
    def value(pair):
        return figures[f"cap{order.index(pair)}"]

    def mean(name):
        return float(np.mean([value(pair) for pair in geometry[name]]))

    values = {}
    if "units" in geometry:
        values.update({"c1": mean("c1"), "c2": mean("c2"), "bridge": mean("bridge"), "trim_unit": mean("units"),
                       "bridge_wiring": geometry["bridge_wiring"]})
    if "detector_input" not in geometry:
        return values
    detector_units = [value(pair) for name in ("detector_input", "detector_residue", "detector_dac")
                      for pair in geometry[name]]
    values.update({
        "detector_unit": float(np.mean(detector_units)),
        "detector_integrating": mean("detector_integrating"),
        "detector_feedback": mean("detector_feedback") + geometry["detector_feedback_coupling"],
        "detector_top_parasitic": geometry["detector_top_wiring"],
        "detector_feedback_parasitic": geometry["detector_feedback_wiring"],
    })
    return values


def measured_capacitors(geometry, folder, header):
    """Values of the netlist's capacitors from one short run at this corner."""
    order = geometry_order(geometry)
    figures = spice_run.run(capacitance_deck(order, header, os.path.join(folder, "block_caps.sp")),
                            folder, "block_caps", [f"cap{i}" for i in range(len(order))])
    return capacitor_values(geometry, figures, order)


# Block runs

def require_detector_offset(root):
    for path in (DETECTOR_OFFSET_DECK, DETECTOR_OFFSET_SCRIPT):
        if not os.path.isfile(os.path.join(root, path)):
            raise FileNotFoundError(f"{path} is missing: the detector's offset after the PN swap cannot be "
                                    "measured, and the model does not run without it")


def block_deck(root, name, header, netlist, folder):
    return spice_run.compose(os.path.join(root, "benches", f"{name}.sp"), header, netlist,
                             os.path.join(folder, f"block_{name}.sp"))


def detector_runs(root, header, netlist, folder, geometry):
    """The detector's capacitors, its integrator's loop gain and its offset after the PN swap."""
    values = measured_capacitors(geometry, folder, header)
    loop = spice_run.run(block_deck(root, "det_ota_ac", header, netlist, folder), folder, "block_det_ota_ac",
                         ["loop_dc_db"])
    values["detector_loop_gain"] = 10 ** (loop["loop_dc_db"] / 20)
    spice_run.run(block_deck(root, "detector_offset", header, netlist, folder), folder, "block_detector_offset", [])
    # The model leaks its own integrator and decides at the measured threshold, so it takes the constant
    # part of the offset, without the leak at the level where the bench's loop held the integrator.
    offset = spice_run.post(DETECTOR_OFFSET_SCRIPT, folder, root, "block_detector_offset_post",
                            ["constant_uv", "ahead_of_swap_uv", "leak_percent", "threshold_mv"])
    values["offset_after"] = 1e-6 * offset["constant_uv"]
    values["offset_before"] = 1e-6 * offset["ahead_of_swap_uv"]
    values["detector_leak"] = 1e-2 * offset["leak_percent"]
    values["comparator_threshold"] = 1e-3 * offset["threshold_mv"]
    return values


def block_runs(folder, header, netlist, root):
    """Every block run of this corner, two ngspice processes at most. Returns the figures by run."""
    require_detector_offset(root)
    with open(netlist) as handle:
        geometry = netlist_geometry(handle.read())

    # the skew run is the longest, so the others follow one another beside it
    skew_run = spice_run.start(block_deck(root, "frontend_skew", header, netlist, folder), folder,
                               "block_frontend_skew")
    try:
        results = {"values": detector_runs(root, header, netlist, folder, geometry)}
        results["ota"] = spice_run.run(block_deck(root, "ota_ac", header, netlist, folder), folder, "block_ota_ac",
                                       ["dc_gain_db", "beta_gbw_mhz", "ugf_mhz", "pm_deg"])
        results["comparators"] = spice_run.run(block_deck(root, "comp_offset", header, netlist, folder), folder,
                                               "block_comp_offset", ["offset_hi_mv", "offset_lo_mv",
                                                                     "offset_ovr_hi_mv", "offset_ovr_lo_mv"])
        results["noise"] = spice_run.run(block_deck(root, "noise", header, netlist, folder), folder, "block_noise",
                                         list(noise_total.PARTS))
    except BaseException:
        skew_run.kill()
        skew_run.wait()
        raise
    spice_run.finish(skew_run, [])
    data = frontend_skew.read_wrdata(os.path.join(folder, "frontend_skew.txt"))
    results["skew"] = frontend_skew.skew(data, 4.9e6, 240e-9)
    return results


def stage_figures(results, environment):
    """The model's parameters from the block runs of this corner."""
    values = dict(results["values"])
    ota = results["ota"]
    comparators = results["comparators"]
    beta = ota["beta_gbw_mhz"] / ota["ugf_mhz"]
    if not 0.1 < beta < 1.0:
        raise ValueError(f"feedback factor {beta:.3g} from the OTA run is not plausible")
    values.update({
        "summing_parasitic": max(values["c2"] / beta - values["c1"] - values["c2"], 0.0),
        "vref": float(environment["SIGNOFF_VREFP"]) - float(environment["SIGNOFF_VREFN"]),
        "swing": SWING,
        "ota_gain": 10 ** (ota["dc_gain_db"] / 20),
        "beta": beta,
        "beta_gbw": 1e6 * ota["beta_gbw_mhz"],
        "threshold_hi": 0.15 + 1e-3 * comparators["offset_hi_mv"],
        "threshold_lo": -0.15 + 1e-3 * comparators["offset_lo_mv"],
        "overrange_hi": 0.625 + 1e-3 * comparators["offset_ovr_hi_mv"],
        "overrange_lo": -0.625 + 1e-3 * comparators["offset_ovr_lo_mv"],
        "comparator_noise": COMPARATOR_NOISE,
        "sampled_noise": 1e-6 * results["noise"]["sampled_uv"],
        "amplify_noise": 1e-6 * noise_total.total(results["noise"])[0],
        "skew": results["skew"]["skew"],
        "temperature": float(environment["SIGNOFF_TEMP"]) + 273.15,
    })
    return values


# Trim cases

def main_cases(stage, seeds=SEEDS):
    """Both starts for every seed, the match at a random point between codes, one sine per seed."""
    step = model.trim_step(stage)
    placement = np.random.default_rng(11)
    starts = np.concatenate([np.full(len(seeds), START), np.full(len(seeds), -START)])
    starts = starts + step * placement.random(starts.size)
    frequencies = [FREQUENCIES[i % len(FREQUENCIES)] for i in range(len(seeds))] * 2
    phases = placement.uniform(0.0, 2.0 * np.pi, starts.size)
    return starts, list(seeds) * 2, model.Sine(0.6, frequencies, phases)


def trim_residual(stage, logic, threshold=None, seeds=SEEDS, conversions=CONVERSIONS):
    starts, case_seeds, signal = main_cases(stage, seeds)
    run = model.simulate(stage, logic, signal, starts, case_seeds, conversions, threshold=threshold)
    worst, median = model.worst_after(run, SETTLED)
    return worst, median, model.conversions_to(run, TARGET), run


def conversions_or_length(reached, run):
    """Conversions to the target, or the run's whole length when a case never reached it."""
    return int(run.window_ends()[-1]) if reached is None else reached


def special_cases(stage, logic):
    """Pulsed input, over-range bursts, slow drift and an idle input, four seeds each."""
    seeds = SEEDS[:4]
    step = model.trim_step(stage)
    placement = np.random.default_rng(12)
    figures = {}

    # pulsed input from the match
    matched = step * placement.random(len(seeds))
    signal = model.Pulsed(len(seeds), 0.55, 0.10, 3, 10)
    run = model.simulate(stage, logic, signal, matched, seeds, SETTLED)
    figures["pulsed_residual_pct"] = 100 * float(np.abs(run.errors).max())
    figures["pulsed_code_excursion"] = int(np.abs(run.codes - model.RESET_CODE).max())

    # over-range bursts of 4 cycles every 3000 on a full-scale sine
    starts, case_seeds, sine = main_cases(stage, seeds)
    signal = model.Bursts(sine, 0.8, 4, 3000)
    run = model.simulate(stage, logic, signal, starts, case_seeds, CONVERSIONS)
    figures["overrange_residual_pct"] = 100 * model.worst_after(run, SETTLED)[0]
    figures["overrange_conversions_to_target"] = conversions_or_length(model.conversions_to(run, TARGET), run)

    # slow drift after convergence: 0.05% per 400,000 conversions
    def drift(cycles):
        return 5e-4 * np.clip(cycles - SETTLED, 0, None) / SETTLED

    run = model.simulate(stage, logic, sine, starts, case_seeds, CONVERSIONS, drift=drift)
    figures["drift_residual_pct"] = 100 * model.worst_after(run, SETTLED)[0]

    # idle input from a 0.5% start
    run = model.simulate(stage, logic, model.Idle(len(seeds)), np.full(len(seeds), START), seeds, SETTLED)
    figures["idle_code_steps"] = int(np.abs(np.diff(run.codes, axis=1)).sum())
    return figures


def report(stage, logic):
    """Figures of the trim at one corner, in print order."""
    worst, median, reached, run = trim_residual(stage, logic)
    figures = {"residual_pct": 100 * worst, "residual_median_pct": 100 * median,
               "conversions_to_target": conversions_or_length(reached, run)}
    figures.update(special_cases(stage, logic))
    return figures


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, float):
            if not math.isfinite(value):
                raise ValueError(f"{name} is not a number")
            print(f"{name} = {value:.5g}")
        else:
            print(f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--figures", help="block figures from an earlier run of this bench, for studies")
    parser.add_argument("--rtl", default=RTL)
    parser.add_argument("--range", action="store_true",
                        help="only the trim array's step and range, from the netlist's capacitors at this corner")
    args = parser.parse_args(argv)
    root = os.getcwd()
    if args.range:
        environment = spice_run.environment(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        with open(environment["SIGNOFF_NETLIST"]) as handle:
            geometry = trim_geometry(handle.read())
        stage = model.Stage(**measured_capacitors(geometry, environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"]))
        print(f"trim_step_pct = {100 * model.trim_step(stage):.5g}")
        print(f"trim_range_pct = {100 * model.trim_range(stage):.5g}")
        return
    logic = model.read_logic(os.path.join(root, args.rtl))
    if args.figures:
        with open(args.figures) as handle:
            values = json.load(handle)
    else:
        environment = spice_run.environment(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP",
                                             "SIGNOFF_VREFP", "SIGNOFF_VREFN"))
        folder = environment["SIGNOFF_DIR"]
        results = block_runs(folder, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], root)
        values = stage_figures(results, environment)
        with open(os.path.join(folder, "stage_figures.json"), "w") as handle:
            json.dump(values, handle, indent=1)
        print(f"ota_gain_db = {results['ota']['dc_gain_db']:.5g}")
        print(f"skew_signed_ps = {1e12 * values['skew']:.5g}")
        print(f"detector_constant_uv = {1e6 * values['offset_after']:.5g}")
        print(f"detector_ahead_of_swap_uv = {1e6 * values['offset_before']:.5g}")
        print(f"detector_leak_pct = {100 * values['detector_leak']:.5g}")
        print(f"detector_threshold_mv = {1e3 * values['comparator_threshold']:.5g}")
    stage = model.Stage(**values)
    print(f"trim_step_pct = {100 * model.trim_step(stage):.5g}")
    print(f"trim_range_pct = {100 * model.trim_range(stage):.5g}")
    print_figures(report(stage, logic))


if __name__ == "__main__":
    main()
