"""Input-referred noise: the sampled part and the worse of the two amplify-phase cases, added in power."""

import math
import os
import re

PARTS = ("sampled_uv", "amplify_zero_uv", "amplify_high_uv")


def read_parts(path):
    """Each part as the noise deck printed it, exactly once."""
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match and match.group(1) in PARTS:
                if match.group(1) in found:
                    raise ValueError(f"{path}: {match.group(1)} printed twice")
                value = float(match.group(2))
                if not math.isfinite(value) or value <= 0:
                    raise ValueError(f"{path}: {match.group(1)} = {match.group(2)} is no noise figure")
                found[match.group(1)] = value
    missing = [name for name in PARTS if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return found


def total(parts):
    amplify = max(parts["amplify_zero_uv"], parts["amplify_high_uv"])
    return amplify, math.sqrt(parts["sampled_uv"] ** 2 + amplify ** 2)


def main():
    parts = read_parts(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log"))
    amplify, vin = total(parts)
    print(f"amplify_uv = {amplify:.5g}")
    print(f"vin_rms_uv = {vin:.5g}")


if __name__ == "__main__":
    main()
