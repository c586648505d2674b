"""Writes the datasheet's results table from a sign-off run's spec/table.md and the configuration's rows."""

import argparse
import tomllib
from pathlib import Path

SOURCES = {
    "model_trim": "model, block runs with the extracted detector",
    "model_range": "model, netlist capacitors",
    "model_agree": "model against the extracted detector",
    "ctrl_bench": "RTL in Icarus",
    "ctrl_flow": "routed logic, OpenROAD",
}


def configuration_rows(path):
    """Every [[spec]] row of a configuration and the files it includes, locked rows first."""
    path = Path(path)
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows = []
    if "include" in config:
        rows += configuration_rows(path.parent.parent / config["include"])
    return rows + config.get("spec", [])


def read_table(path):
    """Rows of spec/table.md by their 'about' text."""
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2 or "Row" not in lines[0] or "Worst" not in lines[0]:
        raise ValueError(f"{path}: not a results table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{path}: cannot read '{line}'")
        entry = dict(zip(header, cells))
        table[entry["Row"]] = entry
    return table


def source_of(bench, spec_folder):
    """Which netlists a bench's figures come from, read off its first run's netlist."""
    if bench in SOURCES:
        return SOURCES[bench]
    runs = sorted((Path(spec_folder) / bench).glob("*/cells.spice"))
    if not runs:
        raise ValueError(f"no run of bench {bench} in {spec_folder}")
    return "schematic, detector extracted" if "pre_layout=0" in runs[0].read_text() else "schematic"


def limit_of(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g}" if row["min"] == row["max"] else f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def results_rst(config, spec_folder, run):
    table = read_table(Path(spec_folder) / "table.md")
    lines = [f".. Written by doc/results_table.py from {run}; run it again rather than editing this file.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    lines += [f"   * - {title}" if index == 0 else f"     - {title}"
              for index, title in enumerate(("Row", "Limit", "Worst", "Where", "Source", "Bench", "Status"))]
    for row in configuration_rows(config):
        if row["about"] not in table:
            raise ValueError(f"row {row['name']} is not in the run's table")
        entry = table[row["about"]]
        bench = row["figure"].split(".")[0]
        worst = f"{entry['Worst']} {entry['Unit']}".strip()
        stretch = " (stretch)" if row.get("stretch") else ""
        cells = [row["name"] + stretch, limit_of(row), worst, entry["Where"].replace("|", "/"),
                 source_of(bench, spec_folder), bench, entry["Status"]]
        lines += [f"   * - {cell}" if index == 0 else f"     - {cell}" for index, cell in enumerate(cells)]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("spec_folder", help="a sign-off run's spec folder, such as build/signoff/titrim/spec")
    parser.add_argument("run", help="the run that made the figures, as the datasheet names it")
    parser.add_argument("output")
    args = parser.parse_args()
    Path(args.output).write_text(results_rst(args.config, args.spec_folder, args.run))


if __name__ == "__main__":
    main()
