#!/usr/bin/env python3
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import draw

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parent.parent
RUNS = ROOT / "build" / "implant_edge"
MAGIC_SCRIPT = STUDY / "drc.tcl"
MAGIC_RC = Path("sky130A/libs.tech/magic/sky130A.magicrc")
SIGNOFF_DECK = Path("sky130A/libs.tech/klayout/drc/sky130A_mr.drc")
OLDER_DECK = Path("sky130A/libs.tech/klayout/drc/sky130A.lydrc")
FEOL_LINE = re.compile(r"^FEOL(\s*)= false(\s*#.*)?$", re.M)
STEP = 5
TIMEOUT = 600
WORKERS = os.cpu_count() or 2

DECKS = ("magic", "mr", "older")
SIGNOFF = ("magic", "mr")
TITLES = {"magic": "Magic, drc(full)", "mr": "sky130A_mr.drc", "older": "sky130A.lydrc, FEOL on"}

# signoff runs sky130A_mr.drc with these sections on, while the deck alone runs none of them
SIGNOFF_SWITCHES = {"feol": "1", "beol": "1", "offgrid": "1"}

# rules whose categories show that a deck's sections ran
SIGNOFF_SECTIONS = {"poly.1a", "lvtn.2", "difftap.3", "m1.1", "m1_OFFGRID"}
OLDER_SECTIONS = {"lvtn.3a", "lvtn.9", "hvtp.3", "licon.11", "m1.1", "m1_OFFGRID"}

MARK = re.compile(r"^MARK (\S+) (\S+) (\S+) (\S+) (.+)$")
NUMBER = re.compile(r"^-?\d+(\.\d+)?(um)?$")

# template and first sizing, nm
SITE = 460
HEIGHT = 5440
SIDE = 460
CONTACT_GRID = 230
DIFF_END = 145
DIFFTAP_3 = 270
BAND_GATE = 2470
SVTUP_BAND_GATE = 2190
SVTUP_PULLUP = 36100
LVT_FINGER_PULLUP = 1440
HVT_FINGER_PULLUP = 2370
MIX30_FINGERS = (3, 7)


class StudyError(Exception):
    pass


# parsers

def rule_of(why):
    """The rule named at the end of a Magic message, with diff/tap written as the KLayout decks write it."""
    named = re.search(r"\(([^()]*\.[^()]*)\)\s*$", why)
    if not named:
        return "unnamed: " + why.strip()
    return re.sub(r"\s+", "", named[1]).replace("diff/tap", "difftap")


def parse_magic(text):
    """Markers of Magic's full rules by rule name, each box counted once."""
    style = done = False
    boxes = {}
    for line in text.splitlines():
        if line.startswith("Error"):
            raise StudyError(f"magic: {line.strip()}")
        if line.startswith("STYLE "):
            if line.split()[1:] != ["drc(full)"]:
                raise StudyError(f"magic ran the style {line.split()[1:]}, not drc(full)")
            style = True
        elif line.startswith("MARK"):
            match = MARK.match(line)
            if not match or not all(NUMBER.match(value) for value in match.groups()[:4]):
                raise StudyError(f"magic: unreadable marker: {line}")
            boxes.setdefault(rule_of(match[5]), set()).add(match.groups()[:4])
        elif line.strip() == "DRC DONE":
            done = True
    if not style:
        raise StudyError("magic did not report its DRC style")
    if not done:
        raise StudyError("magic stopped before the end of its DRC script")
    return Counter({rule: len(found) for rule, found in boxes.items()})


def parse_lyrdb(text, top=None):
    """(declared categories, items by category) of a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise StudyError(f"unreadable report: {error}") from None
    if root.tag != "report-database":
        raise StudyError(f"the report's root is <{root.tag}>, not <report-database>")
    if root.find("categories") is None or root.find("items") is None:
        raise StudyError("the report has no categories or no items")
    if top is not None and root.findtext("top-cell") != top:
        raise StudyError(f"the report is on {root.findtext('top-cell')!r}, not {top!r}")
    declared = set()
    for category in root.iterfind("categories/category"):
        name = category.findtext("name")
        if not name:
            raise StudyError("the report has a category without a name")
        declared.add(name)
    items = Counter()
    for item in root.iterfind("items/item"):
        name = (item.findtext("category") or "").strip("'\"")
        if name not in declared:
            raise StudyError(f"the report has an item of the undeclared category {name!r}")
        items[name] += 1
    return declared, items


def switch_feol_on(text):
    if len(FEOL_LINE.findall(text)) != 1:
        raise StudyError("sky130A.lydrc has no single FEOL = false line to switch")
    return FEOL_LINE.sub(lambda m: f"FEOL{m[1]}= true{m[2] or ''}", text)


# decks

def run(argv, log, cwd, env=None):
    try:
        with log.open("w") as out:
            result = subprocess.run(argv, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{argv[0]} ran over {TIMEOUT} s, see {log}") from None
    except OSError as error:
        raise StudyError(f"{argv[0]} did not start: {error}") from None
    if result.returncode != 0:
        raise StudyError(f"{argv[0]} exited with {result.returncode}, see {log}")
    return log.read_text(errors="replace")


def magic(kit, gds, cell, folder):
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, IMPLANT_EDGE_GDS=str(gds), IMPLANT_EDGE_CELL=cell)
    log = folder / f"{cell}.log"
    text = run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit / MAGIC_RC), str(MAGIC_SCRIPT)], log, folder, env)
    try:
        return parse_magic(text)
    except StudyError as error:
        raise StudyError(f"{cell}: {error}, see {log}") from None


def klayout(deck, gds, cell, folder, variables, sections):
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / f"{cell}.lyrdb"
    log = folder / f"{cell}.log"
    values = {"input": gds, "top_cell": cell, "report": report, "thr": "1"} | variables
    argv = ["klayout", "-b", "-r", str(deck)]
    for key, value in values.items():
        argv += ["-rd", f"{key}={value}"]
    run(argv, log, folder)
    if not report.exists():
        raise StudyError(f"{cell}: {deck.name} wrote no report, see {log}")
    try:
        declared, items = parse_lyrdb(report.read_text(errors="replace"), cell)
    except StudyError as error:
        raise StudyError(f"{cell}: {deck.name}: {error}") from None
    if sections - declared:
        raise StudyError(f"{cell}: {deck.name} did not run {', '.join(sorted(sections - declared))}, see {log}")
    return items


def run_deck(deck, kit, older, gds, cell, folder):
    if deck == "magic":
        return magic(kit, gds, cell, folder / "magic")
    if deck == "mr":
        return klayout(kit / SIGNOFF_DECK, gds, cell, folder / "mr", SIGNOFF_SWITCHES, SIGNOFF_SECTIONS)
    return klayout(older, gds, cell, folder / "older", {}, OLDER_SECTIONS)


# structures

@dataclass
class Kind:
    title: str
    rules: str
    least: int | None
    build: object
    floor: int | None = None


@dataclass
class Case:
    name: str
    kind: str
    point: str
    dx: int | None
    dy: int | None
    build: object
    clean: bool = False
    catch: tuple = ()
    probe: bool = True


def same(device):
    return lambda name, gap: draw.same_flavour(name, device, gap)


KINDS = {
    "same_nfet": Kind("nfet_01v8, same flavour across a contact", "licon.1, licon.11", 280, same("nfet_01v8"), 250),
    "same_nfet_lvt": Kind("nfet_01v8_lvt, same flavour across a contact", "licon.1, licon.11", 280,
                          same("nfet_01v8_lvt"), 250),
    "same_pfet_hvt": Kind("pfet_01v8_hvt, same flavour across a contact", "licon.1, licon.11", 280,
                          same("pfet_01v8_hvt"), 250),
    "same_pfet_lvt": Kind("pfet_01v8_lvt (L 0.35), same flavour across a contact", "licon.1, licon.11", 280,
                          same("pfet_01v8_lvt"), 250),
    "strip": Kind("nfet_01v8_lvt and nfet_01v8 in one strip, in x", "lvtn.3b (Magic)", 415,
                  lambda name, gap: draw.one_strip(name, "nfet_01v8_lvt", "nfet_01v8", gap), 300),
    "band_one": Kind("pfet_01v8_lvt and pfet_01v8_hvt on one diffusion, in x", "lvtn.4b, lvtn.9, hvtp.3", 740,
                     lambda name, gap: draw.one_diffusion_two_contacts(name, "pfet_01v8_lvt", "pfet_01v8_hvt", gap),
                     400),
    "band_two": Kind("pfet_01v8_lvt and pfet_01v8_hvt on diffusions of their own, in x",
                     "difftap.3 with licon.5c at the strip ends", 840,
                     lambda name, gap: draw.band_two_diffusions(name, "pfet_01v8_lvt", "pfet_01v8_hvt", gap), 740),
    "svtup_y": Kind("nfet_01v8_lvt under pfet_01v8_hvt, in y (rep_svtup_x8)", "lvtn.4b, lvtn.9, hvtp.3", 740,
                    lambda name, gap: draw.stacked(name, "nfet_01v8_lvt", "pfet_01v8_hvt", gap), 520),
    "diagonal": Kind("nfet_01v8_lvt and pfet_01v8_hvt 0.60 um apart in y, in x", "lvtn.4b, lvtn.9, hvtp.3 at the "
                     "implants' corners", 655,
                     lambda name, gap: draw.stacked(name, "nfet_01v8_lvt", "pfet_01v8_hvt", 600, dx=gap), 0),
    "svtdn_y": Kind("nfet_01v8 under pfet_01v8_lvt, in y (rep_svtdn_x8)", "difftap.8, difftap.9", 520,
                    lambda name, gap: draw.stacked(name, "nfet_01v8", "pfet_01v8_lvt", gap), 400),
    "svtdn_x": Kind("nfet_01v8 beside pfet_01v8_lvt across the n-well edge, in x", "difftap.8, difftap.9", 1090,
                    lambda name, gap: draw.across_well_edge(name, "nfet_01v8", "pfet_01v8_lvt", gap), 900),
    "svtdn_diagonal": Kind("nfet_01v8 and pfet_01v8_lvt 0.60 um apart in y, in x", "none", None,
                           lambda name, gap: draw.stacked(name, "nfet_01v8", "pfet_01v8_lvt", 600, dx=gap)),
    "side": Kind("pfet_01v8_lvt band gate to the side, against sky130_fd_sc_hd__inv_1", "lvtn.4b, lvtn.9", 560,
                 lambda name, gap: draw.beside_kit_cell(name, "pfet_01v8_lvt", gap), 150),
}


def cases():
    found = []

    def add(name, kind, point, gap, clean=False, catch=(), dy=None, build=None):
        axis_y = kind in ("svtup_y", "svtdn_y")
        dx, dy = (None, gap) if axis_y else (gap, dy)
        found.append(Case(name, kind, point, dx, dy, build or KINDS[kind].build, clean, catch, build is None))

    for kind, device in (("same_nfet", "nfet_01v8"), ("same_nfet_lvt", "nfet_01v8_lvt"),
                         ("same_pfet_hvt", "pfet_01v8_hvt"), ("same_pfet_lvt", "pfet_01v8_lvt")):
        add(f"{kind}_280", kind, "least", 280, clean=True)
        add(f"{kind}_275", kind, "step below, contact 0.050 um from one gate", 275, catch=("licon.11",))
        add(f"{kind}_275_narrow", kind, "step below, contact 0.165 um wide", 275, catch=("licon.1", "licon.3"),
            build=lambda name, gap, device=device: draw.same_flavour(name, device, gap, narrow=True))

    add("strip_415", "strip", "least", 415, clean=True)
    add("strip_410", "strip", "step below", 410, catch=("lvtn.3b",))
    add("band_one_740", "band_one", "least", 740, clean=True)
    add("band_one_735", "band_one", "step below", 735, catch=("lvtn.9",))
    add("band_two_840", "band_two", "least", 840, clean=True)
    add("band_two_835", "band_two", "step below", 835, catch=("difftap.3",))
    add("band_two_740", "band_two", "the implants' least", 740, catch=("difftap.3",))
    add("svtup_y_740", "svtup_y", "least", 740, clean=True)
    add("svtup_y_735", "svtup_y", "step below", 735, catch=("lvtn.9",))
    add("diagonal_655", "diagonal", "least", 655, clean=True, dy=600)
    add("diagonal_650", "diagonal", "step below", 650, catch=("lvtn.9",), dy=600)
    add("diagonal_435", "diagonal", "Magic's least", 435, clean=True, dy=600)
    add("diagonal_430", "diagonal", "step below Magic's least", 430, catch=("lvtn.9",), dy=600)
    add("svtdn_y_600", "svtdn_y", "the cell's gap", 600, clean=True)
    add("svtdn_y_520", "svtdn_y", "least", 520, clean=True)
    add("svtdn_y_515", "svtdn_y", "step below", 515, catch=("difftap.9",))
    add("svtdn_x_1090", "svtdn_x", "least", 1090, clean=True)
    add("svtdn_x_1085", "svtdn_x", "step below", 1085, catch=("difftap.9",))
    add("svtdn_diagonal_0", "svtdn_diagonal", "corners level in x", 0, clean=True, dy=600)
    add("side_560", "side", "least", 560, clean=True)
    add("side_555", "side", "step below", 555, catch=("lvtn.9",))
    return found


# a step below that no deck flags, with the reason
MISSES = {
    "same_nfet_275": "inside areaid.sc the kit allows 0.05 um from a contact to an nfet_01v8 gate (licon.11a), "
                     "and Magic's scnfet rule is 0.05 um too",
    "same_pfet_hvt_275": "inside areaid.sc the kit allows 0.05 um from a contact to a pfet_01v8_hvt gate "
                         "(licon.11a), and Magic's scpfethvt rule is 0.05 um too",
}


def drawn(case, gds, kit):
    structure = case.build(case.name, gap_of(case))
    dx, dy = draw.gaps(structure)
    if (case.dx is not None and dx != case.dx) or (case.dy is not None and dy != case.dy):
        raise StudyError(f"{case.name}: drawn at {dx} nm in x and {dy} nm in y, not at {case.dx} and {case.dy}")
    draw.write(structure, gds, kit)


# verdicts

def flagged(findings, rules):
    return [deck for deck in DECKS if any(findings[deck].get(rule) for rule in rules)]


def judge(all_cases, results, misses):
    """(failures, listed misses that held, notes) of every case's findings."""
    failures = []
    missed = []
    notes = []
    names = {case.name for case in all_cases}
    for name in misses:
        if name not in names:
            failures.append(f"the listed miss {name} names no structure")
    for case in all_cases:
        findings = results[case.name]
        if case.clean:
            for deck in SIGNOFF:
                if findings[deck]:
                    failures.append(f"{case.name} ({case.point}): {TITLES[deck]} flags {describe(findings[deck])}")
            if findings["older"]:
                notes.append(f"{case.name} ({case.point}): {TITLES['older']} flags {describe(findings['older'])}")
        if case.catch:
            catchers = flagged(findings, case.catch)
            if not catchers and case.name in misses:
                missed.append(case)
            elif not catchers:
                failures.append(f"{case.name} ({case.point}): no deck flags {' or '.join(case.catch)}")
            elif case.name in misses:
                failures.append(f"{case.name} is a listed miss, but {', '.join(TITLES[d] for d in catchers)} flag it")
    return failures, missed, notes


def describe(found):
    if not found:
        return "clean"
    return ", ".join(f"{rule} ({count})" for rule, count in sorted(found.items()))


# least gap that signoff passes

def signoff_clean(findings):
    return not any(findings[deck] for deck in SIGNOFF)


def gap_of(case):
    return case.dy if case.dx is None else case.dx


def search(kind, points, probe):
    """(least gap clean in both signoff decks, findings one step below it). points holds the drawn probe gaps
    and whether signoff passed them; probe(gap) runs both signoff decks at a new gap."""
    clean = [gap for gap, (ok, _) in points.items() if ok]
    if not clean:
        return None, None
    high = min(clean)
    below = [gap for gap, (ok, _) in points.items() if not ok and gap < high]
    if below:
        low = max(below)
        low_findings = points[low][1]
    else:
        low = KINDS[kind].floor
        if low is None:
            return high, None
        if low >= high:
            raise StudyError(f"{kind}: the search's floor {low} nm is not below the least clean gap {high} nm")
        low_findings = probe(low)
        if signoff_clean(low_findings):
            return low, None
    while high - low > STEP:
        middle = low + (high - low) // (2 * STEP) * STEP
        findings = probe(middle)
        if signoff_clean(findings):
            high = middle
        else:
            low, low_findings = middle, findings
    return high, low_findings if low == high - STEP else None


# cell growth

def sites(strips, extra=0):
    width = SIDE + sum(pitch * count for pitch, count in strips) + extra + SIDE
    return math.ceil(width / SITE)


def growth():
    """Widths of the template's rule, from the first sizing's pull-up widths."""
    with_edge = math.ceil(SVTUP_PULLUP / SVTUP_BAND_GATE)
    without = math.ceil(SVTUP_PULLUP / BAND_GATE)
    lvt_gates = math.ceil(MIX30_FINGERS[0] * LVT_FINGER_PULLUP / BAND_GATE)
    hvt_gates = math.ceil(MIX30_FINGERS[1] * HVT_FINGER_PULLUP / BAND_GATE)
    mix = [(690, lvt_gates), (460, hvt_gates)]

    # two strips of their own need difftap.3 between their diffusions, on the half-site grid of contacts
    apart = math.ceil((2 * DIFF_END + DIFFTAP_3) / CONTACT_GRID) * CONTACT_GRID
    return [
        ("rep_svtup_x8", f"{with_edge} of at most 2.19 um at 0.46", sites([(460, with_edge)]),
         f"{without} of at most 2.47 um at 0.46", sites([(460, without)])),
        ("rep_mix30_x8, one diffusion where the flavours meet",
         f"{lvt_gates} LVt at 0.69 and {hvt_gates} HVt at 0.46, one site between", sites(mix, SITE),
         "the same, no site between", sites(mix)),
        ("rep_mix30_x8, a diffusion for each flavour",
         f"{lvt_gates} LVt at 0.69 and {hvt_gates} HVt at 0.46, {apart / 1000:.2f} um between", sites(mix, apart),
         "the same, no site between", sites(mix)),
    ]


def area(count):
    return count * SITE * HEIGHT / 1e6


# tables

def gap_text(case):
    if case.dx is not None and case.dy is not None:
        return f"{case.dx / 1000:.3f} in x, {case.dy / 1000:.3f} in y"
    if case.dy is not None:
        return f"{case.dy / 1000:.3f} in y"
    return f"{case.dx / 1000:.3f}"


def tables(all_cases, results, least, missed, notes):
    lines = ["| neighbours | gap (um) | point | " + " | ".join(TITLES[deck] for deck in DECKS) + " | must flag |",
             "|---|---|---|---|---|---|---|"]
    for case in all_cases:
        lines.append(f"| {KINDS[case.kind].title} | {gap_text(case)} | {case.point} | "
                     + " | ".join(describe(results[case.name][deck]) for deck in DECKS)
                     + f" | {' or '.join(case.catch) if case.catch else 'nothing'} |")

    lines += ["", "| neighbours | least by the rules (um) | rules | least passing Magic and sky130A_mr.drc (um) | "
              "signoff's findings one step below it |", "|---|---|---|---|---|"]
    for kind, (gap, below) in least.items():
        if KINDS[kind].least is None:
            lines.append(f"| {KINDS[kind].title} | - | {KINDS[kind].rules} | - | no rule binds |")
            continue
        shown = "not bounded" if gap is None else f"{gap / 1000:.3f}"
        if below is None:
            found = f"none down to {shown}"
        else:
            found = "; ".join(f"{TITLES[deck]}: {describe(below[deck])}" for deck in SIGNOFF if below[deck])
        lines.append(f"| {KINDS[kind].title} | {KINDS[kind].least / 1000:.3f} | {KINDS[kind].rules} | {shown} | "
                     f"{found} |")

    lines += ["", "listed misses:" if missed else "listed misses: none"]
    lines += [f"- {case.name} ({gap_text(case)} um): {MISSES[case.name]}" for case in missed]
    if notes:
        lines += ["", "findings of sky130A.lydrc where signoff's decks pass:"] + [f"- {note}" for note in notes]

    lines += ["", "| cell | band gates | sites | um2 | with no edge | sites | um2 | growth (sites) | growth (um2) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for cell, gates, count, plain_gates, plain in growth():
        lines.append(f"| {cell} | {gates} | {count} | {area(count):.2f} | {plain_gates} | {plain} | "
                     f"{area(plain):.2f} | {count - plain} | {area(count - plain):.2f} |")
    return "\n".join(lines)


def commit():
    result = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True,
                            text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def kit_root():
    if not os.environ.get("PDK_ROOT"):
        raise StudyError("PDK_ROOT is not set, and every deck is the kit's")
    kit = Path(os.environ["PDK_ROOT"])
    for tool in ("magic", "klayout"):
        if not shutil.which(tool):
            raise StudyError(f"{tool} is not on PATH")
    for path in (kit / MAGIC_RC, kit / SIGNOFF_DECK, kit / OLDER_DECK, kit / draw.KIT_GDS):
        if not path.exists():
            raise StudyError(f"the kit has no {path}")
    return kit


def run_cases(all_cases, kit, older):
    """Findings of every deck on every case, or every failure at once."""
    results = {case.name: {} for case in all_cases}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {pool.submit(run_deck, deck, kit, older, RUNS / "gds" / f"{case.name}.gds", case.name, RUNS):
                (case, deck) for case in all_cases for deck in DECKS}
        for job in concurrent.futures.as_completed(jobs):
            case, deck = jobs[job]
            try:
                results[case.name][deck] = job.result()
            except StudyError as error:
                failures.append(str(error))
    if failures:
        raise StudyError("\n".join(sorted(failures)))
    return results


def signoff_least(all_cases, results, kit, older):
    """The least gap of each kind that both signoff decks pass, searched below the drawn points where they pass
    those too, and the number of probes that the search ran."""
    probes = Counter()

    def probe_of(kind):
        def probe(gap):
            probes[kind] += 1
            name = f"{kind}_search_{gap}"
            gds = RUNS / "search" / "gds" / f"{name}.gds"
            draw.write(KINDS[kind].build(name, gap), gds, kit)
            return {deck: run_deck(deck, kit, older, gds, name, RUNS / "search") for deck in SIGNOFF}
        return probe

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {}
        for kind in KINDS:
            points = {gap_of(case): (signoff_clean(results[case.name]), results[case.name])
                      for case in all_cases if case.kind == kind and case.probe}
            jobs[kind] = pool.submit(search, kind, points, probe_of(kind))
        least = {kind: job.result() for kind, job in jobs.items()}
    return least, sum(probes.values())


def main():
    start = time.monotonic()
    try:
        kit = kit_root()

        # the older deck's copy, its front-end rules on, lives only in build/
        shutil.rmtree(RUNS, ignore_errors=True)
        RUNS.mkdir(parents=True)
        older = RUNS / "sky130A_feol.lydrc"
        older.write_text(switch_feol_on((kit / OLDER_DECK).read_text()))

        all_cases = cases()
        for case in all_cases:
            drawn(case, RUNS / "gds" / f"{case.name}.gds", kit)
        results = run_cases(all_cases, kit, older)
        least, probes = signoff_least(all_cases, results, kit, older)
    except (StudyError, draw.DrawError) as error:
        for line in str(error).splitlines():
            print(f"error: {line}", file=sys.stderr)
        return 1

    failures, missed, notes = judge(all_cases, results, MISSES)
    text = tables(all_cases, results, least, missed, notes)
    elapsed = time.monotonic() - start
    footer = (f"\n{len(all_cases)} structures in {len(DECKS)} decks and {probes} search probes in the two "
              f"signoff decks, {elapsed:.0f} s on {WORKERS} workers, commit {commit()}")
    print(text + footer)
    (RUNS / "tables.md").write_text(text + footer + "\n")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
