"""Routing violations of the trim logic from the stock flow's metrics."""

import json
import sys

KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


def route_violations(path):
    with open(path) as handle:
        metrics = json.load(handle)
    missing = [key for key in KEYS if key not in metrics]
    if missing:
        raise KeyError(f"{path}: no {', '.join(missing)}")
    counts = [metrics[key] for key in KEYS]
    if not all(isinstance(count, int) and count >= 0 for count in counts):
        raise ValueError(f"{path}: counts are not whole numbers: {counts}")
    return sum(counts)


if __name__ == "__main__":
    print(f"route_violations = {route_violations(sys.argv[1])}")
