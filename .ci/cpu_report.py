"""CPU time of every bench in one sign-off run, from the cpu_seconds file each timed run leaves."""

import argparse
import collections
import pathlib
import sys


def read_seconds(path):
    """User plus system seconds from a file of 'user system' lines (one per timed process)."""
    total = 0.0
    lines = path.read_text().split("\n")
    for line in lines:
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}: cannot read '{line}'")
        total += float(fields[0]) + float(fields[1])
    return total


def bench_times(folder):
    """Runs, timed runs and CPU seconds of each bench below folder/spec."""
    folder = pathlib.Path(folder)
    if not (folder / "report.json").is_file():
        raise ValueError(f"{folder} holds no sign-off report")
    spec = folder / "spec"
    table = collections.defaultdict(lambda: [0, 0, 0.0])
    if not spec.is_dir():
        return {}
    for run in sorted(spec.rglob("*")):
        if not run.is_dir():
            continue
        ran = (run / "run.log").exists() or (run / "cpu_seconds").exists()
        if not ran:
            continue
        bench = run.relative_to(spec).parts[0]
        table[bench][0] += 1
        if (run / "cpu_seconds").exists():
            table[bench][1] += 1
            table[bench][2] += read_seconds(run / "cpu_seconds")
    return dict(table)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="sign-off output folders, such as build/signoff/titrim")
    args = parser.parse_args()
    untimed = 0
    grand = 0.0
    for folder in args.folders:
        print(f"CPU time of {folder}:")
        table = bench_times(folder)
        if not table:
            print("  no bench runs")
            continue
        print(f"  {'bench':<16} {'runs':>5} {'timed':>6} {'CPU min':>8}")
        for bench, (runs, timed, seconds) in sorted(table.items(), key=lambda item: -item[1][2]):
            print(f"  {bench:<16} {runs:>5} {timed:>6} {seconds / 60:>8.1f}")
            untimed += runs - timed
            grand += seconds
    print(f"CPU time of all benches: {grand / 60:.1f} min")
    if untimed:
        print(f"{untimed} runs left no CPU time", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
