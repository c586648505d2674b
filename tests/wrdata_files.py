"""Writers of wrdata files and a runner of a measurement's main() for the tests."""

import sys

import numpy as np


def write(path, data, columns):
    """Write the named columns as ngspice's wrdata does: a time and a value column for each."""
    pairs = []
    for name in columns:
        pairs += [data["time"], data[name]]
    np.savetxt(path, np.column_stack(pairs))


def figures(main, argv, folder, monkeypatch, capsys):
    """Run a measurement's main() in a run folder and read back every 'name = number' it prints."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(sys, "argv", argv)
    main()
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}
