#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

GROUPS = ("dnup01", "dnup10", "updn01", "updn10", "lvt")

# the low state of each pair, the input at which every leaking device is high-Vt
LOW = {"dnup": "in0", "updn": "in1"}
HIGH = {"dnup": "in1", "updn": "in0"}

# The current halfway through each hold must equal the one at its end, or the state had not settled.
SETTLED_SHARE = 0.005

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class RatioError(Exception):
    pass


def currents(log):
    """Every state's supply current in pA, at the end of its hold and halfway through it."""
    found = {}
    for line in log.splitlines():
        match = LINE.match(line)
        if match and match[1].endswith("_pa"):
            name = match[1]
            try:
                value = float(match[2])
            except ValueError:
                raise RatioError(f"{name} has no value: {line.strip()}") from None
            if not math.isfinite(value):
                raise RatioError(f"{name} is {match[2]}")
            if name in found and found[name] != value:
                raise RatioError(f"{name} printed twice, {found[name]:g} and {value:g}")
            found[name] = value

    result = {}
    for group in GROUPS:
        for state in ("in0", "in1"):
            name, half = f"{group}_{state}_pa", f"{group}_{state}_half_pa"
            for wanted in (name, half):
                if wanted not in found:
                    raise RatioError(f"no {wanted} in the log")
                if not found[wanted] > 0:
                    raise RatioError(f"{wanted} = {found[wanted]:g} is no leakage")
            if abs(found[name] - found[half]) > SETTLED_SHARE * found[name]:
                raise RatioError(f"{name} moved from {found[half]:g} halfway through its hold to {found[name]:g}")
            result[(group, state)] = found[name]
    return result


def ratios(current):
    figures = []
    for pair in ("dnup", "updn"):
        for order in ("01", "10"):
            low, high = current[(pair + order, LOW[pair])], current[(pair + order, HIGH[pair])]
            figures.append((f"{pair}_low_over_high_{order}", low / high))

    # the worse order of the low state, over two rep_lvt_x8 stages in the mean of their states
    low = max(current[("dnup01", "in0")], current[("dnup10", "in0")])
    lvt = (current[("lvt", "in0")] + current[("lvt", "in1")]) / 2
    figures += [("dnup_low_pa", low), ("lvt_mean_pa", lvt), ("dnup_low_over_lvt", low / lvt)]
    return figures


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        figures = ratios(currents(path.read_text()))
    except (RatioError, OSError) as error:
        print(f"pair ratios: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
