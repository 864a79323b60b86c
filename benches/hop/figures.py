#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

SENTINEL = "hop done"

# the cell under test has no prefix; kit_ is the kit inverter extracted with resistance, kit_c_ as signoff supplies it
CHAINS = ("", "lvt_", "hvt_", "kit_", "kit_c_")
POSITIVE = ("tplh_ps", "tphl_ps", "leak_in0_nw", "leak_in1_nw", "energy_rise_fj")
SIGNED = ("energy_fall_fj",)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class HopError(Exception):
    pass


def printed(text):
    """Every 'name = value' line of a run log, as name to the list of values printed under it."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values.setdefault(match[1], []).append(match[2])
    return values


def measure(values, name, positive):
    found = values.get(name, [])
    if not found:
        raise HopError(name, "missing")
    if len(found) > 1:
        raise HopError(name, f"printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise HopError(name, f"unreadable value {found[0]}") from None
    if not math.isfinite(value):
        raise HopError(name, f"value {found[0]}")
    if positive and value <= 0:
        raise HopError(name, f"value {found[0]} is not positive")
    return value


def raw_figures(text):
    if not any(line.strip() == SENTINEL for line in text.splitlines()):
        raise HopError("run", f"the deck stopped before '{SENTINEL}'")
    values = printed(text)
    raw = {}
    for prefix in CHAINS:
        for name in POSITIVE:
            raw[prefix + name] = measure(values, prefix + name, positive=True)
        for name in SIGNED:
            raw[prefix + name] = measure(values, prefix + name, positive=False)
    return raw


def skew_pct(rise, fall):
    return 100.0 * abs(rise - fall) / ((rise + fall) / 2.0)


def ratio(name, over, under):
    if under <= 0:
        raise HopError(name, f"divides by {under:g}")
    return over / under


def derived_figures(raw):
    """Means, skews and ratios, in the order they are printed."""
    figures = {}
    for prefix in CHAINS:
        rise, fall = raw[prefix + "tplh_ps"], raw[prefix + "tphl_ps"]
        figures[prefix + "tpd_ps"] = (rise + fall) / 2.0
        figures[prefix + "skew_pct"] = skew_pct(rise, fall)
        figures[prefix + "leak_nw"] = (raw[prefix + "leak_in0_nw"] + raw[prefix + "leak_in1_nw"]) / 2.0
        figures[prefix + "energy_fj"] = (raw[prefix + "energy_rise_fj"] + raw[prefix + "energy_fall_fj"]) / 2.0

    midway = (figures["lvt_tpd_ps"] + figures["hvt_tpd_ps"]) / 2.0
    figures["tpd_over_kit"] = ratio("tpd_over_kit", figures["tpd_ps"], figures["kit_tpd_ps"])
    figures["tpd_over_kit_c"] = ratio("tpd_over_kit_c", figures["tpd_ps"], figures["kit_c_tpd_ps"])
    figures["tpd_over_lvt"] = ratio("tpd_over_lvt", figures["tpd_ps"], figures["lvt_tpd_ps"])
    figures["tpd_over_midway"] = ratio("tpd_over_midway", figures["tpd_ps"], midway)
    figures["leak_over_lvt"] = ratio("leak_over_lvt", figures["leak_nw"], figures["lvt_leak_nw"])
    figures["energy_over_kit"] = ratio("energy_over_kit", figures["energy_fj"], figures["kit_energy_fj"])
    return figures


def main(arguments, environment):
    if len(arguments) != 1:
        print("usage: figures.py BENCH (run by signoff after the deck)", file=sys.stderr)
        return 2
    bench = arguments[0]
    corner = environment.get("SIGNOFF_CORNER", "an unnamed corner")
    try:
        if "SIGNOFF_DIR" not in environment:
            raise HopError("run", "SIGNOFF_DIR is not set")
        log = Path(environment["SIGNOFF_DIR"]) / "run.log"
        if not log.is_file():
            raise HopError("run", f"missing {log}")
        figures = derived_figures(raw_figures(log.read_text(errors="replace")))
    except HopError as error:
        name, problem = error.args
        print(f"{bench} at {corner}: {name}: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], os.environ))
