#!/usr/bin/env python3
import concurrent.futures
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import run as sizing

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent.parent
RUNS = ROOT / "build" / "sizing_rc"
ENVAT = ROOT / "target" / "release" / "envat"
LIBRARY = ROOT / "library" / "cells.toml"
LIMITS = ROOT / "signoff" / "envat.limits.toml"
SCHEMATICS = ROOT / "schematics"
CONFIG = "signoff/extract.toml"
PARALLEL = 3

KIT = "sky130_fd_sc_hd__inv_8"
# the kit inverter's c extraction, beside its rc one in the sessions of the cell sized for speed
KIT_C = f"{KIT}_c"
CORNERS = ("tt", "ss")

# pull-up of a finger in um, from under the present width to past the equal edges and the least
# mean on rc, with the widest that the present band gates hold
SWEEPS = {
    "lvt": ("rep_lvt_x8", (1.32, 1.44, 1.48, 1.56, 1.68, 2.00, 2.40, 2.80)),
    "hvt": ("rep_hvt_x8", (2.25, 2.37, 2.47, 2.61, 2.75, 3.00, 3.25, 3.50)),
    "svtup": ("rep_svtup_x8", (2.10, 2.40, 2.70, 3.00, 3.30, 3.61, 3.72, 3.90, 4.20, 4.50, 4.80)),
    "svtdn": ("rep_svtdn_x8", (0.84, 0.90, 0.96, 0.98, 1.10, 1.40, 1.80, 2.40, 3.00)),
}
MIXED = ("rep_mix30_x8",)

# equal-edge and least-mean Wp of the schematic sizing bench at Wn 0.50 um
SCHEMATIC = {
    "lvt": (1.44, 2.40),
    "hvt": (2.37, 3.19),
    "svtup": (3.61, 3.22),
    "svtdn": (0.96, 2.45),
}

# rep_svtdn_x8 is sized against its speed row as well as its skew row
SPEED_AND_SKEW = "svtdn"
SPEED_ROW = "svtdn_x8_speed"
SKEW_ROW = "svtdn_x8_skew"

# second computations: rep_hvt_x8's schematic tphl in the sizing bench at tt, and the hand check's
# device figures at ss (W = 1 um, ss, 1.60 V, 100 C)
CHECK_FLAVOUR = "hvt"
SIZING_TPHL = 106.4e-12
SS_DEVICES = {"vdd": 1.6, "idsat_nfet": 281e-6, "idsat_pfet": 85e-6, "cgate_nfet": 1.21e-15, "cgate_pfet": 0.99e-15}
# a factor of 2 either way falls outside
CHECK_LIMITS = (0.7, 1.4)

SITE = 0.46
HEIGHT = 5.44
WIDTH_GRID = 0.01
# gate pitch in the band, by pull-up device
PITCH = {"pfet_01v8_hvt": 0.46, "pfet_01v8_lvt": 0.69}
TEMPLATE_CELL = re.compile(r"^cell (\w+) (\d+) (\d+)$")
PULLUP = re.compile(r"^(XP(\d+) Y A VPWR VPB sky130_fd_pr__pfet_\w+ w=)(\S+)( l=\S+)$")


class StudyError(Exception):
    pass


# the chain bench is loaded by its path, because its run.py and this folder's share a module name
def load_chain():
    spec = importlib.util.spec_from_file_location("chain_bench", ROOT / "benches" / "chain" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


chain = load_chain()
FAILURES = (StudyError, chain.ChainError, sizing.SizingError, OSError)


def variant(cell, width):
    return f"{cell}_w{round(width * 1000):04d}"


def on_grid(width, up=False):
    steps = width / WIDTH_GRID
    return round((math.ceil(steps - 1e-9) if up else round(steps)) * WIDTH_GRID, 2)


def tpd(result):
    return (result["tplh"] + result["tphl"]) / 2


def skew_pct(result):
    return abs(result["tplh"] - result["tphl"]) / tpd(result) * 100


# sign change, least mean and the speed row

def crossing(points):
    """Width where tplh - tphl changes sign, linear between the widths on either side. A sweep
    whose skew keeps one sign is extended from its two end widths nearest to the sign change and
    marked extrapolated."""
    points = sorted(points, key=lambda point: point["width"])
    if len(points) < 2:
        raise StudyError("a sign change needs two widths at least")
    skews = [point["tplh"] - point["tphl"] for point in points]
    zeros = [i for i, skew in enumerate(skews) if skew == 0]
    changes = [i for i in range(len(points) - 1) if skews[i] * skews[i + 1] < 0]
    if len(zeros) + len(changes) > 1:
        widths = ", ".join(f"{points[i]['width']:.2f}" for i in sorted(zeros + changes))
        raise StudyError(f"tplh - tphl changes sign more than once, at or after {widths} um")

    if zeros:
        point = points[zeros[0]]
        return {"width": point["width"], "tplh": point["tplh"], "tphl": point["tphl"], "extrapolated": False}
    if changes:
        low, high = changes[0], changes[0] + 1
    else:
        # a positive skew everywhere asks for a wider pull-up than the sweep holds
        low, high = (len(points) - 2, len(points) - 1) if skews[0] > 0 else (0, 1)
    fraction = skews[low] / (skews[low] - skews[high])
    result = {name: points[low][name] + (points[high][name] - points[low][name]) * fraction
              for name in ("width", "tplh", "tphl")}
    result["extrapolated"] = not changes
    return result


def least_mean(points):
    """Vertex of the parabola through the least mean delay and its two neighbours. Where the least
    mean lies at an end of the sweep there is no vertex, and the end is given."""
    points = sorted(points, key=lambda point: point["width"])
    if len(points) < 3:
        raise StudyError("a least mean needs three widths at least")
    means = [tpd(point) for point in points]
    best = means.index(min(means))
    if best in (0, len(points) - 1):
        return {"width": None, "beyond": "below" if best == 0 else "above", "end": points[best]["width"]}
    (x0, x1, x2), (y0, y1, y2) = [point["width"] for point in points[best - 1:best + 2]], means[best - 1:best + 2]
    a = ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)
    b = (y1 - y0) / (x1 - x0) - a * (x0 + x1)
    c = y1 - a * x1 ** 2 - b * x1
    width = -b / (2 * a)
    return {"width": width, "mean": a * width ** 2 + b * width + c}


def at_width(points, width):
    """tplh and tphl at a width inside the sweep, linear between its neighbours."""
    points = sorted(points, key=lambda point: point["width"])
    for low, high in zip(points, points[1:]):
        if low["width"] <= width <= high["width"]:
            fraction = (width - low["width"]) / (high["width"] - low["width"])
            return {name: low[name] + (high[name] - low[name]) * fraction for name in ("tplh", "tphl")}
    raise StudyError(f"{width:.3f} um lies outside the sweep")


def fastest_enough(points, kit_tpd, speed_max):
    """The narrowest width of the sweep whose hop delay over the kit's meets speed_max, linear
    between widths, or None."""
    points = sorted(points, key=lambda point: point["width"])
    ratios = [tpd(point) / kit_tpd for point in points]
    if ratios[0] <= speed_max:
        return points[0]["width"]
    for (low, high), (ratio_low, ratio_high) in zip(zip(points, points[1:]), zip(ratios, ratios[1:])):
        if ratio_low > speed_max >= ratio_high:
            return low["width"] + (high["width"] - low["width"]) * (ratio_low - speed_max) / (ratio_low - ratio_high)
    return None


def target(equal, points, kit_tpd, speed_max, skew_max):
    """Width for a cell sized for speed and skew together: its equal-edge width where the speed row
    holds there, else the narrowest width that meets the speed row, if its skew holds there too."""
    if tpd(equal) / kit_tpd <= speed_max:
        return equal["width"], "equal edges, speed row held"
    width = fastest_enough(points, kit_tpd, speed_max)
    if width is None:
        raise StudyError("no width of the sweep meets the speed row")
    skew = skew_pct(at_width(points, width))
    if skew > skew_max:
        raise StudyError(f"the speed row is met from {width:.3f} um, where the skew is {skew:.1f} %, over {skew_max} %")
    return width, f"speed row met, skew {skew:.1f} %"


def choose(width, present, sites, drawn_sites):
    """The target width on the 0.01 um grid where the cell keeps its sites, else the present width."""
    return width if sites <= drawn_sites else present


# plans, schematics and the generator

def library():
    try:
        data = tomllib.loads(LIBRARY.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"library/cells.toml: {error}") from None
    return data.get("flavour", {}), {cell["name"]: cell for cell in data.get("cell", [])}


def present_width(cell, flavour):
    widths = {finger["pullup"] for finger in cell["fingers"] if finger["flavour"] == flavour}
    if len(widths) != 1:
        raise StudyError(f"{cell['name']}: the {flavour} fingers hold {len(widths)} pull-up widths")
    return widths.pop()


def limit(text, name):
    rows = [row for row in tomllib.loads(text).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or "max" not in rows[0]:
        raise StudyError(f"signoff/envat.limits.toml: no spec row {name} with a max")
    return rows[0]["max"]


def plan_text(flavours, cells):
    """A library file of repeaters, each given as (name, fingers)."""
    lines = []
    for name, table in flavours.items():
        lines += [f"[flavour.{name}]", f'pulldown = "{table["pulldown"]}"', f'pullup = "{table["pullup"]}"', ""]
    for name, fingers in cells:
        lines += ["[[cell]]", f'name = "{name}"', 'kind = "repeater"', "fingers = ["]
        for finger in fingers:
            pulldown = ", ".join(f"{width:g}" for width in finger["pulldown"])
            lines.append(f'  {{ flavour = "{finger["flavour"]}", half = "{finger["half"]}", '
                         f'pulldown = [{pulldown}], pullup = {finger["pullup"]:g} }},')
        lines += ["]", ""]
    return "\n".join(lines)


def with_widths(cell, widths):
    return [dict(finger, pullup=widths.get(finger["flavour"], finger["pullup"])) for finger in cell["fingers"]]


def schematic(cell, text, name, fingers):
    """A committed schematic renamed, with each finger's pull-up at its width in fingers."""
    lines = []
    pullups = set()
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", cell]:
            line = " ".join([".subckt", name, *fields[2:]])
        elif line.startswith(f"* {cell}:"):
            line = f"* {name}: {cell} at the pull-up widths of the sizing study"
        match = PULLUP.match(line)
        if match:
            index = int(match[2])
            if index >= len(fingers) or index in pullups:
                raise StudyError(f"schematics/{cell}.spice: pull-up XP{index} does not match the plan's fingers")
            line = f"{match[1]}{fingers[index]['pullup']:g}{match[4]}"
            pullups.add(index)
        lines.append(line)
    if len(pullups) != len(fingers):
        raise StudyError(f"schematics/{cell}.spice: {len(pullups)} pull-ups for {len(fingers)} fingers")
    return "\n".join(lines) + "\n"


def envat(arguments):
    result = subprocess.run([str(ENVAT), *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        message = (result.stderr.strip() or result.stdout.strip()).splitlines()
        raise StudyError(f"envat {arguments[0]} exited with {result.returncode}: {message[-1] if message else 'no message'}")
    return result.stdout


def parse_sites(text):
    sites = {}
    for line in text.splitlines():
        if line.startswith("cell"):
            match = TEMPLATE_CELL.match(line)
            if not match:
                raise StudyError(f"envat template: unreadable line: {line}")
            sites[match[1]] = int(match[2])
    if not sites:
        raise StudyError("envat template printed no cell")
    return sites


def sites_of(plan):
    return parse_sites(envat(["template", "--library", str(plan.relative_to(ROOT))]))


def area(sites):
    return sites * SITE * HEIGHT


def sites_by_rule(width, fingers, band, pitch):
    """Sites of a cell of one flavour by the template's rule, apart from the generator: its pooled
    pull-up in the fewest band gates, or the pull-down gates of a half row at 0.46 um, with 0.46 um
    at either side."""
    total = round(fingers * width / sizing.GRID) * sizing.GRID
    gates = math.ceil(total / band - 1e-9)
    widest = max(gates * pitch, fingers // 2 * SITE)
    return math.ceil((2 * SITE + widest) / SITE - 1e-9)


# extraction and sessions

def write_variants(flavours, cells):
    folder = RUNS / "schematics"
    folder.mkdir(parents=True, exist_ok=True)
    plans = []
    for flavour, (cell, widths) in SWEEPS.items():
        text = (SCHEMATICS / f"{cell}.spice").read_text()
        for width in widths:
            name = variant(cell, width)
            fingers = with_widths(cells[cell], {flavour: width})
            (folder / f"{name}.spice").write_text(schematic(cell, text, name, fingers))
            plans.append((name, fingers))
    plan = RUNS / "variants.toml"
    plan.write_text(plan_text(flavours, plans))
    envat(["cells", "--library", str(plan.relative_to(ROOT)), "--out", str(RUNS.relative_to(ROOT))])

    build = RUNS.relative_to(ROOT)
    names = ", ".join(f'"{name}"' for name, _ in plans)
    config = RUNS / "extract.toml"
    config.write_text("\n".join([
        'kind = "cells"',
        'kit = "sky130"',
        "",
        "[vars]",
        'parasitics = "rc"',
        "",
        "[library]",
        f"cells = [{names}]",
        f'layout = "{build}/gds/{{cell}}.gds"',
        f'schematic = "{build}/schematics/{{cell}}.spice"',
        f'lef = ["{build}/lef/{{cell}}.lef", "lef/envat_site.lef"]',
        'verilog = ""',
        'joined = ["VGND"]',
        'parasitics = "$parasitics"',
        "",
    ]))
    return plan, config.relative_to(ROOT)


def current(cells):
    """The cells are extracted from build/gds, so each must be what library/cells.toml draws now."""
    folder = RUNS / "drawn"
    envat(["cells", "--library", "library/cells.toml", "--out", str(folder.relative_to(ROOT)), *cells])
    for cell in cells:
        built = ROOT / "build" / "gds" / f"{cell}.gds"
        if not built.exists():
            raise StudyError(f"there is no build/gds/{cell}.gds; run make cells first")
        if built.read_bytes() != (folder / "gds" / f"{cell}.gds").read_bytes():
            raise StudyError(f"build/gds/{cell}.gds is not what library/cells.toml draws now; run make cells first")


def extracted(cell, config):
    """The rc netlist of one cell, extracted in a folder of its own."""
    folder = RUNS / "cells" / cell
    folder.mkdir(parents=True, exist_ok=True)
    text = chain.extract(cell, "rc", folder, config)
    name, ports = chain.subcircuit(text)
    if name != cell:
        raise StudyError(f"the rc extraction holds subcircuit {name}")
    if not chain.resistor_nets(text):
        raise StudyError("the rc extraction holds no resistor")
    return ports, folder / "rc" / f"{cell}.spice"


def extracted_c(cell):
    """The c netlist of a kit cell, renamed so that it can share a deck with its rc netlist."""
    folder = RUNS / "cells" / f"{cell}_c"
    folder.mkdir(parents=True, exist_ok=True)
    text = chain.extract(cell, "c", folder, CONFIG)
    name, ports = chain.subcircuit(text)
    if name != cell:
        raise StudyError(f"the c extraction holds subcircuit {name}")
    if chain.resistor_nets(text):
        raise StudyError("the c extraction holds resistors")
    netlist = folder / f"{cell}_c.spice"
    netlist.write_text(chain.rename(text, cell, f"{cell}_c"))
    return ports, netlist


def session(name, corner, cells, netlists, hop):
    """One transient of chains, one for each cell, each on its own supplies."""
    folder = RUNS / f"{name}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    chains = [(cell, cell, netlists[cell][0], str(netlists[cell][1])) for cell in cells]
    return chain.simulate(f"{name} at {corner}", folder, chain.deck(f"{name} at {corner}", chains, hop, corner), cells)


def pooled(work, jobs):
    """Runs work(*arguments) for every job, PARALLEL at a time, and names every failure before the
    study stops."""
    results = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {pool.submit(work, *arguments): key for key, arguments in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            try:
                results[key] = future.result()
            except FAILURES as error:
                label = key if isinstance(key, str) else " at ".join(key)
                message = str(error)
                failures.append(message if message.startswith(f"{label}:") else f"{label}: {message}")
    if failures:
        raise StudyError("\n".join(sorted(failures)))
    return results


# report

def ps(value):
    return f"{value * 1e12:.1f}"


def print_sweep(flavour, devices, band, widths, cell, results, sites):
    kit = {corner: results[flavour, corner][KIT] for corner in CORNERS}
    print(f"\n{flavour}, {devices[0]} under {devices[1]}, band {band:.3f} um; {KIT} on rc at tt "
          f"{ps(kit['tt']['tplh'])} and {ps(kit['tt']['tphl'])} ps\n")
    print("| Wp (um) | sites | area (um2) | tt tplh (ps) | tt tphl (ps) | tt skew (%) | tt tpd (ps) | over kit | "
          "ss tplh (ps) | ss tphl (ps) | ss skew (%) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for width in widths:
        name = variant(cell, width)
        tt, ss = results[flavour, "tt"][name], results[flavour, "ss"][name]
        print(f"| {width:.2f} | {sites[name]} | {area(sites[name]):.2f} | {ps(tt['tplh'])} | {ps(tt['tphl'])} | "
              f"{skew_pct(tt):.1f} | {ps(tpd(tt))} | {tpd(tt) / tpd(kit['tt']):.3f} | {ps(ss['tplh'])} | "
              f"{ps(ss['tphl'])} | {skew_pct(ss):.1f} |")


def print_drawn(cells, sites, tt, ss):
    kit_tpd = tpd(tt[KIT])
    print(f"\nCells as drawn and {KIT}, rc extractions through {CONFIG}\n")
    print("| cell | sites | area (um2) | tt tplh (ps) | tt tphl (ps) | tt skew (%) | tt tpd (ps) | over kit | "
          "ss tplh (ps) | ss tphl (ps) | ss skew (%) | ss tpd (ps) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for cell in cells + [KIT]:
        size = f"{sites[cell]} | {area(sites[cell]):.2f}" if cell in sites else "- | -"
        print(f"| {cell} | {size} | {ps(tt[cell]['tplh'])} | {ps(tt[cell]['tphl'])} | {skew_pct(tt[cell]):.1f} | "
              f"{ps(tpd(tt[cell]))} | {tpd(tt[cell]) / kit_tpd:.3f} | {ps(ss[cell]['tplh'])} | "
              f"{ps(ss[cell]['tphl'])} | {skew_pct(ss[cell]):.1f} | {ps(tpd(ss[cell]))} |")


def check(label, ratio):
    if not CHECK_LIMITS[0] <= ratio <= CHECK_LIMITS[1]:
        raise StudyError(f"{label} is {ratio:.2f}, outside {CHECK_LIMITS[0]} to {CHECK_LIMITS[1]}")


def check_widths(flavour, equal, least):
    for label, extracted_width, schematic_width in (("equal-edge", equal, SCHEMATIC[flavour][0]),
                                                    ("least-mean", least, SCHEMATIC[flavour][1])):
        if extracted_width is not None:
            check(f"{flavour}: the rc {label} Wp over the schematic one", extracted_width / schematic_width)


def check_tt(tphl):
    ratio = tphl / SIZING_TPHL
    print(f"rep_{CHECK_FLAVOUR}_x8 as drawn, rc at tt, tphl {ps(tphl)} ps against {ps(SIZING_TPHL)} ps of the "
          f"schematic in the sizing bench: ratio {ratio:.2f}")
    check("rc tphl over the schematic figure", ratio)


def check_ss(tt_tphl, ss_tphl, width):
    tt_hand = sizing.hand_delays(sizing.MAIN_WN, width)["tphl_ramp"]
    ss_hand = sizing.hand_delays(sizing.MAIN_WN, width, SS_DEVICES)["tphl_ramp"]
    simulated, hand = ss_tphl / tt_tphl, ss_hand / tt_hand
    print(f"rep_{CHECK_FLAVOUR}_x8 as drawn, tphl at ss over tt {simulated:.2f} against {hand:.2f} from the hand "
          f"check ({ps(ss_hand)} over {ps(tt_hand)} ps): ratio {simulated / hand:.2f}")
    check("ss over tt tphl against the hand figures", simulated / hand)


def check_sites(name, sites, rule):
    print(f"{name}: {sites} sites from envat template, {rule} by the template's rule")
    if sites != rule:
        raise StudyError(f"{name}: envat template gives {sites} sites and the template's rule {rule}")


def main():
    if "PDK_ROOT" not in os.environ:
        print("error: PDK_ROOT is not set, and the decks read the kit's models through it", file=sys.stderr)
        return 1
    for tool in ("signoff", "ngspice"):
        if shutil.which(tool) is None:
            print(f"error: {tool} is not on PATH", file=sys.stderr)
            return 1
    if not ENVAT.exists():
        print("error: target/release/envat is not built; run make cells first", file=sys.stderr)
        return 1
    start = time.monotonic()

    # variants, extractions and sessions
    try:
        flavours, cells = library()
        drawn = [cell for cell, _ in SWEEPS.values()] + list(MIXED)
        current(drawn)
        hop = chain.hop_subcircuit(chain.SIZING_CHAIN.read_text())
        limits = LIMITS.read_text()
        speed_max, skew_max = limit(limits, SPEED_ROW), limit(limits, SKEW_ROW)
        bands = sizing.parse_template(envat(["template"]))
        drawn_sites = sites_of(LIBRARY)

        plan, config = write_variants(flavours, cells)
        variant_sites = sites_of(plan)
        jobs = {variant(cell, width): (variant(cell, width), config) for cell, widths in SWEEPS.values() for width in widths}
        jobs.update({cell: (cell, CONFIG) for cell in drawn + [KIT]})
        netlists = pooled(extracted, jobs)
        netlists[KIT_C] = extracted_c(KIT)

        sessions = {(flavour, corner): [variant(cell, width) for width in widths] + [KIT]
                    + ([KIT_C] if flavour == SPEED_AND_SKEW else [])
                    for flavour, (cell, widths) in SWEEPS.items() for corner in CORNERS}
        sessions.update({("library", corner): drawn + [KIT] for corner in CORNERS})
        runs = pooled(session, {key: (*key, cells_of, netlists, hop) for key, cells_of in sessions.items()})
        results = {key: result for key, (result, _) in runs.items()}
    except FAILURES as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # equal edges and least mean at tt
    summary = {}
    failures = []
    for flavour, (cell, widths) in SWEEPS.items():
        devices = (flavours[flavour]["pulldown"], flavours[flavour]["pullup"])
        print_sweep(flavour, devices, bands[devices], widths, cell, results, variant_sites)
        points = [dict(results[flavour, "tt"][variant(cell, width)], width=width) for width in widths]
        kit_tpd = tpd(results[flavour, "tt"][KIT])
        try:
            equal, least = crossing(points), least_mean(points)
            if equal["extrapolated"]:
                raise StudyError(f"the equal-edge Wp, {equal['width']:.3f} um, lies outside the sweep")
            check_widths(flavour, equal["width"], least["width"])
            if flavour == SPEED_AND_SKEW:
                width, reason = target(equal, points, kit_tpd, speed_max, skew_max)
            else:
                width, reason = equal["width"], "equal edges"
            summary[flavour] = {"cell": cell, "devices": devices, "band": bands[devices], "equal": equal,
                                "least": least, "target": on_grid(width, up=width != equal["width"]),
                                "reason": reason, "kit_tpd": kit_tpd, "points": points,
                                "present": present_width(cells[cell], flavour)}
            if flavour == SPEED_AND_SKEW:
                summary[flavour]["kit_c_tpd"] = tpd(results[flavour, "tt"][KIT_C])
                summary[flavour]["against_c"] = fastest_enough(points, summary[flavour]["kit_c_tpd"], speed_max)
        except StudyError as error:
            failures.append(f"{flavour}: {error}")
    if failures:
        for failure in failures:
            print(f"error: {failure}", file=sys.stderr)
        return 1

    # the generator's sites at each target, equal-edge and least-mean width
    candidates = []
    for flavour, entry in summary.items():
        cell = cells[entry["cell"]]
        widths = {"target": entry["target"], "equal": on_grid(entry["equal"]["width"])}
        if entry["least"]["width"] is not None:
            widths["least"] = on_grid(entry["least"]["width"])
        if entry.get("against_c") is not None:
            widths["against_c"] = on_grid(entry["against_c"], up=True)
        for label, width in widths.items():
            candidates.append((f"{entry['cell']}_{label}", with_widths(cell, {flavour: width})))
    for name in MIXED:
        present = {finger["flavour"] for finger in cells[name]["fingers"]}
        candidates.append((f"{name}_equal", with_widths(cells[name], {f: summary[f]["target"] for f in present})))
    try:
        choices = RUNS / "choices.toml"
        choices.write_text(plan_text(flavours, candidates))
        candidate_sites = sites_of(choices)
    except FAILURES as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("\nPull-up of a finger (um) at tt, schematic sizing bench and rc extractions, with the sites of each "
          "width from envat template\n")
    print("| flavour | cell | schematic equal-edge | rc equal-edge | schematic least-mean | rc least-mean | "
          "drawn | sites drawn | sites at rc equal-edge | sites at rc least-mean | target | sites at target | chosen |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    chosen = {}
    for flavour, entry in summary.items():
        cell, least = entry["cell"], entry["least"]
        least_text = f"{least['width']:.3f}" if least["width"] is not None else f"{least['beyond']} {least['end']:.2f}"
        least_sites = candidate_sites.get(f"{cell}_least")
        target_sites = candidate_sites[f"{cell}_target"]
        chosen[flavour] = choose(entry["target"], entry["present"], target_sites, drawn_sites[cell])
        print(f"| {flavour} | {cell} | {SCHEMATIC[flavour][0]:.2f} | {entry['equal']['width']:.3f} | "
              f"{SCHEMATIC[flavour][1]:.2f} | {least_text} | {entry['present']:.2f} | {drawn_sites[cell]} | "
              f"{candidate_sites[f'{cell}_equal']} | {'-' if least_sites is None else least_sites} | "
              f"{entry['target']:.2f} ({entry['reason']}) | {target_sites} | {chosen[flavour]:.2f} |")
    for name in MIXED:
        print(f"\n{name} at the targets of its flavours: {candidate_sites[f'{name}_equal']} sites, drawn "
              f"{drawn_sites[name]}")

    entry = summary[SPEED_AND_SKEW]
    print(f"\n{entry['cell']}: hop delay over {KIT} on rc at tt {tpd(entry['equal']) / entry['kit_tpd']:.3f} at the "
          f"equal-edge Wp, row {SPEED_ROW} {speed_max}, row {SKEW_ROW} {skew_max} % at tt")
    print(f"{entry['cell']}: hop delay over {KIT} on c at tt ({ps(entry['kit_c_tpd'])} ps) "
          f"{tpd(entry['equal']) / entry['kit_c_tpd']:.3f} at the equal-edge Wp")
    if entry["against_c"] is None:
        print(f"{entry['cell']}: no width of the sweep meets {SPEED_ROW} against {KIT} on c")
    else:
        width = on_grid(entry["against_c"], up=True)
        print(f"{entry['cell']}: {SPEED_ROW} against {KIT} on c is met from Wp {entry['against_c']:.3f} um, with a "
              f"skew of {skew_pct(at_width(entry['points'], entry['against_c'])):.1f} % at tt; {width:.2f} um takes "
              f"{candidate_sites[entry['cell'] + '_against_c']} sites")

    print_drawn(drawn, drawn_sites, results["library", "tt"], results["library", "ss"])
    print()
    for flavour, entry in summary.items():
        if abs(chosen[flavour] - entry["present"]) > 1e-9:
            print(f"{entry['cell']}: drawn at {entry['present']:.2f} um, chosen {chosen[flavour]:.2f} um")

    print("\nsession times: " + ", ".join(f"{name} {corner} {seconds:.0f} s"
                                         for (name, corner), (_, seconds) in sorted(runs.items())))
    print(f"wall time {time.monotonic() - start:.0f} s\n")

    try:
        entry = summary[CHECK_FLAVOUR]
        drawn_tt, drawn_ss = results["library", "tt"][entry["cell"]], results["library", "ss"][entry["cell"]]
        check_tt(drawn_tt["tphl"])
        check_ss(drawn_tt["tphl"], drawn_ss["tphl"], entry["present"])
        rule = sites_by_rule(on_grid(entry["equal"]["width"]), len(cells[entry["cell"]]["fingers"]), entry["band"],
                             PITCH[entry["devices"][1]])
        check_sites(f"{entry['cell']} at its rc equal-edge Wp", candidate_sites[f"{entry['cell']}_equal"], rule)
    except FAILURES as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
