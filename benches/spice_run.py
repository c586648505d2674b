"""Block runs of a command bench: decks with the corner's header and netlist, their figures, netlist values."""

import os
import re
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}


def environment(names=("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")):
    """The sign-off's variables for a command bench, each of which must be set."""
    values = {}
    for name in names:
        value = os.environ.get(name, "")
        if not value:
            raise RuntimeError(f"{name} is not set: run this bench through signoff")
        values[name] = value
    return values


def spice_value(text):
    """A SPICE number with an optional scale suffix (20f, 14.1u, 1.5meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if match is None:
        raise ValueError(f"not a SPICE number: {text!r}")
    number, suffix = float(match.group(1)), match.group(2).lower()
    for name in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if suffix.startswith(name):
            return number * SUFFIXES[name]
    if suffix:
        raise ValueError(f"unknown scale in {text!r}")
    return number


def subcircuit(text, name):
    """Instance lines of one subcircuit, continuations joined, comments dropped."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside, found = True, True
            lines.append(line)
            continue
        if inside and words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            lines.append(line)
    if not found:
        raise ValueError(f"the netlist has no subcircuit {name}")
    return lines[1:]


def parameters(words):
    """key=value words of an instance line."""
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    return values


def compose(deck, header, netlist, path):
    """Copy a bench deck with its title replaced and the corner's header and netlist included."""
    with open(deck) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise ValueError(f"{deck} is empty")
    body = [f"* {os.path.basename(deck)} as a block run of a command bench",
            f".include {header}", f".include {netlist}"] + lines[1:]
    with open(path, "w") as handle:
        handle.write("\n".join(body) + "\n")
    return path


def start(deck, folder, name):
    """Start ngspice on a deck in folder, its log in NAME.log."""
    log = open(os.path.join(folder, f"{name}.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", os.path.abspath(deck)], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    process.log_handle = log
    process.log_path = log.name
    process.name = name
    return process


def finish(process, required):
    """Wait for a run and return its figures; a failed run or a missing figure is an error."""
    code = process.wait()
    process.log_handle.close()
    with open(process.log_path) as handle:
        log = handle.read()
    if code != 0:
        raise RuntimeError(f"{process.name}: ngspice exited with {code}, see {process.log_path}")
    for line in log.splitlines():
        if re.match(r"\s*Error", line) or "simulation interrupted" in line.lower():
            raise RuntimeError(f"{process.name}: {line.strip()} (see {process.log_path})")
    figures = read_figures(log)
    missing = [name for name in required if name not in figures]
    if missing:
        raise RuntimeError(f"{process.name}: no {', '.join(missing)} in {process.log_path}")
    return figures


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if value != value or value in (float("inf"), float("-inf")):
                raise ValueError(f"{match.group(1)} is not a number")
            figures[match.group(1).lower()] = value
    return figures


def run(deck, folder, name, required):
    return finish(start(deck, folder, name), required)


def post(script, folder, root, name, required):
    """Run a bench's measurement script on a finished run in folder, as the sign-off would, and read its figures."""
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    result = subprocess.run(["python3", script], cwd=root, env=environment, capture_output=True, text=True)
    path = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: {script} exited with {result.returncode}, see {path}")
    figures = read_figures(result.stdout)
    missing = [figure for figure in required if figure not in figures]
    if missing:
        raise RuntimeError(f"{name}: no {', '.join(missing)} in {path}")
    return figures
