#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parent.parent
sys.path.insert(0, str(ROOT / "benches" / "hop"))

import figures

CONFIG = "signoff/study.toml"
LIMITS = "signoff/envat.limits.toml"
RUNS = Path("build") / "kit_compare"
KIT_LEF = Path("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
KIT_RC = {"sky130_fd_sc_hd__inv_8": Path("build/kit/kit_inv_8_rc.spice"),
          "sky130_fd_sc_hd__inv_16": Path("build/kit/kit_inv_16_rc.spice")}
CORNERS = ("tt", "ss")
JOBS = 3

REPEATERS = ("rep_lvt_x8", "rep_hvt_x8", "rep_mix30_x8", "rep_svtup_x8", "rep_svtdn_x8")
KIT_CELLS = ("sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__inv_16")
HOPS = tuple("hop_" + cell[len("rep_"):] for cell in REPEATERS)
BENCHES = HOPS + ("hop_inv_16", "devices")
HOP_SENTINEL = figures.SENTINEL
DEVICES_SENTINEL = "devices done"

# label in the tables, bench, chain prefix, cell whose area it takes, extraction
ROWS = tuple((cell, "hop_" + cell[len("rep_"):], "", cell, "rc") for cell in REPEATERS) + (
    ("sky130_fd_sc_hd__inv_8, rc", "hop_lvt_x8", "kit_", "sky130_fd_sc_hd__inv_8", "rc"),
    ("sky130_fd_sc_hd__inv_8, c", "hop_lvt_x8", "kit_c_", "sky130_fd_sc_hd__inv_8", "c"),
    ("sky130_fd_sc_hd__inv_16, rc", "hop_inv_16", "kit_", "sky130_fd_sc_hd__inv_16", "rc"),
    ("sky130_fd_sc_hd__inv_16, c", "hop_inv_16", "kit_c_", "sky130_fd_sc_hd__inv_16", "c"),
)

HOP_MEASURES = ("tplh_ps", "tphl_ps", "energy_rise_fj", "energy_fall_fj", "leak_in0_nw", "leak_in1_nw")
SIGNED = {"energy_fall_fj"}

# The chains that stand for the same circuit in more than one run, each against the row's own run.
# Leakage gets the wider bound because a 1 pW state is near ngspice's current tolerance at the operating point.
SAME_TRANSIENT = 0.001
SAME_LEAKAGE = 0.02
SHARED = (
    [(hop, prefix, "hop_lvt_x8", prefix) for hop in HOPS[1:] for prefix in ("kit_", "kit_c_")]
    + [(hop, "lvt_", "hop_lvt_x8", "") for hop in HOPS]
    + [(hop, "hvt_", "hop_hvt_x8", "") for hop in HOPS]
)
SHARED_MEASURES = {"tplh_ps": SAME_TRANSIENT, "tphl_ps": SAME_TRANSIENT, "energy_rise_fj": SAME_TRANSIENT,
                   "leak_in0_nw": SAME_LEAKAGE, "leak_in1_nw": SAME_LEAKAGE}
DEVICE_CHAINS = (("lvt", "rep_lvt_x8", "hop_lvt_x8", ""), ("hvt", "rep_hvt_x8", "hop_hvt_x8", ""),
                 ("kit", "sky130_fd_sc_hd__inv_8", "hop_lvt_x8", "kit_"))
DEVICE_MEASURES = ("tplh_ps", "tphl_ps", "input_fall_ps", "input_rise_ps", "switched_ff", "input_fall_ff",
                   "input_rise_ff", "receiver_rise_ff", "receiver_fall_ff", "pull_down_ua", "pull_down_mid_ua",
                   "pull_up_ua", "pull_up_mid_ua")

# the specification's stretch rows, as the hop decks' post script prints them
STRETCH = (
    ("hvt_x8_slower", "hop_hvt_x8", "tpd_over_lvt"),
    ("mix30_x8_midway", "hop_mix30_x8", "tpd_over_midway"),
) + tuple((hop[len("hop_"):] + "_energy", hop, "energy_over_kit") for hop in HOPS)

SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$")
PARAMETER = re.compile(r"^(\w+)=(\S+)$")


class StudyError(Exception):
    pass


# parsers

def hop_chains(text, prefixes, sentinel=HOP_SENTINEL):
    """Each chain's raw measures from a run.log, refused without its closing line or with a measure missing."""
    if not any(line.strip() == sentinel for line in text.splitlines()):
        raise StudyError(f"the run stopped before '{sentinel}'")
    values = figures.printed(text)
    chains = {}
    for prefix in prefixes:
        chain = {}
        for name in HOP_MEASURES:
            try:
                chain[name] = figures.measure(values, prefix + name, positive=name not in SIGNED)
            except figures.HopError as error:
                raise StudyError(": ".join(error.args)) from None
        chains[prefix] = chain
    return chains


def device_figures(text):
    if not any(line.strip() == DEVICES_SENTINEL for line in text.splitlines()):
        raise StudyError(f"the run stopped before '{DEVICES_SENTINEL}'")
    values = figures.printed(text)
    found = {}
    for chain, *_ in DEVICE_CHAINS:
        found[chain] = {}
        for name in DEVICE_MEASURES:
            try:
                found[chain][name] = figures.measure(values, f"{chain}_{name}", positive=True)
            except figures.HopError as error:
                raise StudyError(": ".join(error.args)) from None
    return found


def post_figures(text, names):
    values = figures.printed(text)
    try:
        return {name: figures.measure(values, name, positive=True) for name in names}
    except figures.HopError as error:
        raise StudyError(": ".join(error.args)) from None


def lef_area(text, cell):
    """Width times height of a macro's SIZE in a LEF library."""
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:2] == ["END", cell]:
            break
        elif inside and words[:1] == ["SIZE"]:
            match = SIZE.match(line)
            try:
                width, height = float(match[1]), float(match[2])
            except (TypeError, ValueError):
                raise StudyError(f"{cell}: unreadable SIZE line '{line.strip()}'") from None
            if width <= 0 or height <= 0:
                raise StudyError(f"{cell}: SIZE {width} BY {height}")
            return width * height
    raise StudyError(f"{cell}: no SIZE in the kit's LEF")


def signoff_areas(report, cells):
    if report.get("verdict") != "PARTIAL":
        raise StudyError(f"signoff --only lvs ended {report.get('verdict')}")
    areas = {}
    for cell in cells:
        value = report.get("figures", {}).get(f"{cell}.area_um2")
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise StudyError(f"{cell}.area_um2 is {value!r} in signoff's report")
        areas[cell] = float(value)
    return areas


def devices_of(text, cell):
    """Total width and the lengths of each device model in one subcircuit of a netlist."""
    inside = False
    models = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif inside and head == ".ends":
            return models
        elif inside and head[0] in "xm":
            parameters = dict(match.groups() for match in map(PARAMETER.match, words[1:]) if match)
            positional = [word for word in words[1:] if "=" not in word]
            if "w" not in parameters or "l" not in parameters or len(positional) < 5:
                raise StudyError(f"{cell}: unreadable device line '{line.strip()}'")
            try:
                width, length = float(parameters["w"]), float(parameters["l"])
            except ValueError:
                raise StudyError(f"{cell}: unreadable device line '{line.strip()}'") from None
            model = positional[-1]
            total, lengths = models.get(model, (0.0, set()))
            models[model] = (total + width, lengths | {length})
    raise StudyError(f"{cell}: no subcircuit in the netlist" if not inside else f"{cell}: no .ends")


# figures

def chain_row(chain, area):
    tpd = (chain["tplh_ps"] + chain["tphl_ps"]) / 2.0
    energy = (chain["energy_rise_fj"] + chain["energy_fall_fj"]) / 2.0
    return {
        "area_um2": area,
        "tplh_ps": chain["tplh_ps"],
        "tphl_ps": chain["tphl_ps"],
        "tpd_ps": tpd,
        "skew_pct": figures.skew_pct(chain["tplh_ps"], chain["tphl_ps"]),
        "energy_rise_fj": chain["energy_rise_fj"],
        "energy_fall_fj": chain["energy_fall_fj"],
        "energy_fj": energy,
        "leak_in0_nw": chain["leak_in0_nw"],
        "leak_in1_nw": chain["leak_in1_nw"],
        "area_delay": area * tpd / 1000.0,
        "energy_delay": energy * tpd / 1000.0,
    }


def departure(value, reference):
    if reference == 0:
        raise StudyError(f"a reference of 0 against {value:g}")
    return abs(value - reference) / abs(reference)


def worst_departure(pairs):
    """The pair (name, value, reference) whose value departs most from its reference, and by how much."""
    if not pairs:
        raise StudyError("nothing to compare")
    worst = max(pairs, key=lambda pair: departure(pair[1], pair[2]))
    return worst[0], departure(worst[1], worst[2])


def least(rows, key):
    """The labels of the rows with the least value of key, all of them where several share it."""
    if not rows:
        raise StudyError("no rows")
    lowest = min(row[key] for row in rows.values())
    return [label for label, row in rows.items() if row[key] == lowest]


def shared_pairs(chains, measures):
    pairs = []
    for bench, prefix, own_bench, own_prefix in SHARED:
        for name in measures:
            pairs.append((f"{bench} {prefix}{name} against {own_bench} {own_prefix}{name}",
                          chains[bench][prefix][name], chains[own_bench][own_prefix][name]))
    return pairs


def device_pairs(devices, chains):
    pairs = []
    for chain, _, bench, prefix in DEVICE_CHAINS:
        for name in ("tplh_ps", "tphl_ps"):
            pairs.append((f"devices {chain}_{name} against {bench} {prefix}{name}",
                          devices[chain][name], chains[bench][prefix][name]))
    return pairs


def agreements(chains, devices):
    """The worst departure under each bound between runs of the same chain."""
    found = {}
    for bound in (SAME_TRANSIENT, SAME_LEAKAGE):
        measures = [name for name, limit in SHARED_MEASURES.items() if limit == bound]
        pairs = shared_pairs(chains, measures)
        if bound == SAME_TRANSIENT:
            pairs += device_pairs(devices, chains)
        found[bound] = worst_departure(pairs)
    return found


def check_agreement(found, corner):
    for bound, (name, share) in found.items():
        if share > bound:
            raise StudyError(f"{corner}: {name} departs by {100 * share:.3f} %, over {100 * bound:g} %")


def corner_rows(chains, areas):
    return {label: chain_row(chains[bench][prefix], areas[cell]) for label, bench, prefix, cell, _ in ROWS}


def ratios(rows, reference):
    base = rows[reference]
    return {label: {key: row[key] / base[key] for key in ("tpd_ps", "energy_fj", "area_um2", "area_delay",
                                                         "energy_delay")}
            for label, row in rows.items()}


def stretch_rows(posts, bounds):
    """Each stretch row's figure as the post script printed it, with the row's bounds."""
    found = {}
    for name, bench, figure in STRETCH:
        row = bounds.get(name)
        if row is None or not row.get("stretch"):
            raise StudyError(f"{name} is no stretch row of the specification")
        found[name] = (posts[bench][figure], row.get("min"), row.get("max"))
    return found


def same_corners(study, limits):
    """The study's corners must be the specification's, which it cannot include."""
    def corners(config):
        return [(corner.get("name"), corner.get("process"), corner.get("vdd"), corner.get("temp"))
                for corner in config.get("corner", [])]
    if not corners(limits):
        raise StudyError(f"{LIMITS} names no corner")
    if corners(study) != corners(limits):
        raise StudyError(f"{CONFIG} has corners {corners(study)}, the specification {corners(limits)}")
    if [corner[0] for corner in corners(study)] != list(CORNERS):
        raise StudyError(f"the corners are {[corner[0] for corner in corners(study)]}, not {list(CORNERS)}")


# runs

def call(argv, log):
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as out:
        status = subprocess.run(argv, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise StudyError(f"'{' '.join(argv)}' exited {status}, see {log}")


def run_signoff():
    study = tomllib.loads(read(ROOT / CONFIG))
    for include in study.get("spice", {}).get("include", []):
        if not (ROOT / include).is_file():
            raise StudyError(f"missing {include}, which make lib writes")
    call(["signoff", "run", CONFIG, "--only", "lvs", "--out", str(RUNS / "lvs")], ROOT / RUNS / "lvs.log")
    call(["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS), "-j", str(JOBS),
          "--out", str(RUNS / "sim")], ROOT / RUNS / "sim.log")


def read(path):
    if not path.is_file():
        raise StudyError(f"missing {path}")
    return path.read_text(errors="replace")


def gather():
    study = tomllib.loads(read(ROOT / CONFIG))
    limits = tomllib.loads(read(ROOT / LIMITS))
    same_corners(study, limits)
    bounds = {row["name"]: row for row in limits.get("spec", [])}

    areas = signoff_areas(json.loads(read(ROOT / RUNS / "lvs" / "report.json")), REPEATERS)
    if "PDK_ROOT" not in os.environ:
        raise StudyError("PDK_ROOT is not set")
    kit_lef = read(Path(os.environ["PDK_ROOT"]) / KIT_LEF)
    for cell in KIT_CELLS:
        areas[cell] = lef_area(kit_lef, cell)

    result = {"areas": areas, "corners": {}}
    spec = ROOT / RUNS / "sim" / "spec"
    for corner in CORNERS:
        chains = {}
        posts = {}
        try:
            for bench in HOPS:
                chains[bench] = hop_chains(read(spec / bench / corner / "run.log"),
                                           ("", "lvt_", "hvt_", "kit_", "kit_c_"))
                posts[bench] = post_figures(read(spec / bench / corner / "post.log"),
                                            ("tpd_over_lvt", "tpd_over_midway", "energy_over_kit"))
            bench = "hop_inv_16"
            chains[bench] = hop_chains(read(spec / bench / corner / "run.log"), ("kit_", "kit_c_"))
            bench = "devices"
            devices = device_figures(read(spec / bench / corner / "run.log"))
        except StudyError as error:
            raise StudyError(f"{bench} at {corner}: {error}") from None

        rows = corner_rows(chains, areas)
        stretch = stretch_rows(posts, bounds)

        agreement = agreements(chains, devices)
        check_agreement(agreement, corner)

        result["corners"][corner] = {"rows": rows, "stretch": stretch, "devices": devices,
                                     "agreement": agreement}

    sizes = {cell: devices_of(read(spec / hop / CORNERS[0] / "cells.spice"), cell)
             for cell, hop in zip(REPEATERS, HOPS)}
    for cell, path in KIT_RC.items():
        sizes[cell] = devices_of(read(ROOT / path), "kit_" + cell.split("__")[1] + "_rc")
    result["sizes"] = sizes
    return result


# tables

def number(value, digits=1):
    return f"{value:.{digits}f}"


def leakage(value):
    return f"{value:#.3g}" if value < 1 else f"{value:.1f}"


def table(header, rows):
    return [f"| {' | '.join(header)} |", "|---" * len(header) + "|"] + [f"| {' | '.join(row)} |" for row in rows]


def cell_name(label):
    return label.split(",")[0]


def tables(result):
    areas = result["areas"]
    lines = table(("cell", "area (um2)", "from"),
                  [(cell, f"{areas[cell]:.2f}", "signoff, CELL.area_um2") for cell in REPEATERS]
                  + [(cell, f"{areas[cell]:.2f}", "kit LEF, SIZE") for cell in KIT_CELLS])

    for corner in CORNERS:
        found = result["corners"][corner]
        rows = found["rows"]
        lines += ["", f"{corner}:", ""]
        lines += table(("cell", "netlist", "area (um2)", "tplh (ps)", "tphl (ps)", "tpd (ps)", "energy, rise (fJ)",
                        "energy, fall (fJ)", "energy per transition (fJ)", "leakage, input 0 (nW)",
                        "leakage, input 1 (nW)", "area x delay (um2 ns)", "energy x delay (fJ ns)"),
                       [(cell_name(label), netlist, f"{row['area_um2']:.2f}", number(row["tplh_ps"]),
                         number(row["tphl_ps"]), number(row["tpd_ps"]), number(row["energy_rise_fj"]),
                         number(row["energy_fall_fj"]), number(row["energy_fj"]), leakage(row["leak_in0_nw"]),
                         leakage(row["leak_in1_nw"]), number(row["area_delay"], 2), number(row["energy_delay"]))
                        for label, netlist, row in ((label, netlist, rows[label])
                                                    for label, _, _, _, netlist in ROWS)])

        for cell in KIT_CELLS:
            on_rc, on_c = ratios(rows, f"{cell}, rc"), ratios(rows, f"{cell}, c")
            lines += ["", f"{corner}, over {cell}:", ""]
            lines += table(("cell", "tpd over rc", "tpd over c", "energy over rc", "area", "area x delay over rc",
                            "energy x delay over rc"),
                           [(label, f"{on_rc[label]['tpd_ps']:.3f}", f"{on_c[label]['tpd_ps']:.3f}",
                             f"{on_rc[label]['energy_fj']:.3f}", f"{on_rc[label]['area_um2']:.2f}",
                             f"{on_rc[label]['area_delay']:.2f}", f"{on_rc[label]['energy_delay']:.2f}")
                            for label in REPEATERS])

        repeaters = {label: rows[label] for label in REPEATERS}
        lines += ["", f"{corner}, least:", ""]
        lines += table(("figure", "of every row", "of the repeaters"),
                       [(name, "; ".join(least(rows, key)), "; ".join(least(repeaters, key)))
                        for key, name in (("tpd_ps", "tpd"), ("energy_fj", "energy per transition"),
                                          ("area_delay", "area x delay"), ("energy_delay", "energy x delay"))])

        lines += ["", f"{corner}, stretch rows:", ""]
        lines += table(("row", "figure", "min", "max"),
                       [(name, f"{value:.3f}", "" if low is None else f"{low:g}", "" if high is None else f"{high:g}")
                        for name, (value, low, high) in found["stretch"].items()])

        lines += ["", f"{corner}, devices:", ""]
        lines += table(("cell", "pull-down, input at vdd (uA)", "pull-down, input at vdd/2 (uA)",
                        "pull-up, input at 0 (uA)", "pull-up, input at vdd/2 (uA)", "input capacitance (fF)",
                        "receiver's input (fF)", "switched on the rising edge (fF)", "input falling, 10-90 (ps)",
                        "input rising, 10-90 (ps)", "tplh (ps)", "tphl (ps)"),
                       [(cell, f"{device['pull_down_ua']:.0f}", f"{device['pull_down_mid_ua']:.0f}",
                         f"{device['pull_up_ua']:.0f}", f"{device['pull_up_mid_ua']:.0f}",
                         number((device["input_fall_ff"] + device["input_rise_ff"]) / 2.0),
                         number((device["receiver_rise_ff"] + device["receiver_fall_ff"]) / 2.0),
                         number(device["switched_ff"]), number(device["input_fall_ps"]),
                         number(device["input_rise_ps"]), number(device["tplh_ps"]), number(device["tphl_ps"]))
                        for cell, device in ((cell, found["devices"][chain]) for chain, cell, _, _ in DEVICE_CHAINS)])

        lines.append("")
        for bound, (name, share) in found["agreement"].items():
            lines.append(f"{corner}: the same chain in two runs, worst {100 * share:.4f} % of {100 * bound:g} % "
                         f"({name})")

    lines += ["", "drawn devices:", ""]
    lines += table(("cell", "model", "total width (um)", "length (um)"),
                   [(cell, model.replace("sky130_fd_pr__", ""), f"{width:.2f}",
                     ", ".join(f"{length:g}" for length in sorted(lengths)))
                    for cell, models in result["sizes"].items() for model, (width, lengths) in sorted(models.items())])
    return "\n".join(lines)


def main(arguments):
    if arguments not in ([], ["--gather"]):
        print("usage: run.py [--gather] (--gather reads the runs already in build/kit_compare)", file=sys.stderr)
        return 2
    start = time.monotonic()
    try:
        if not arguments:
            run_signoff()
        result = gather()
    except StudyError as error:
        print(f"kit_compare: {error}", file=sys.stderr)
        return 1
    print(tables(result))
    print(f"\nkit_compare: {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
