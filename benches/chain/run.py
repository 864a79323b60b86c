#!/usr/bin/env python3
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

SENTINEL = "chain complete"
SESSIONS = 2
SUPPLIES = ("VGND", "VPWR", "VNB", "VPB")
KIT_PREFIX = "sky130_fd_sc_"

# name in the table, suffix of the subcircuit and its measures, nets whose resistors stay
VARIANTS = (
    ("c", "c", None),
    ("rc", "rc", None),
    ("rc A only", "rc_a", {"A"}),
    ("rc Y only", "rc_y", {"Y"}),
    ("rc supplies only", "rc_supplies", set(SUPPLIES)),
)

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent.parent
RUNS = ROOT / "build" / "chain"
CONFIG = "signoff/extract.toml"
SIZING_CHAIN = ROOT / "benches" / "sizing" / "chain.sp"

# kit section, supply and temperature
CORNERS = {
    "tt": ("tt", 1.8, 25),
    "ss": ("ss", 1.6, 100),
}

# ramp into the first copy, 100 ps from 10 to 90 %
RISE_AT = 100e-12
FALL_AT = 1.1e-9
EDGE = 100e-12 / 0.8
STOP = 2.2e-9

# schematic rep_hvt_x8 of the sizing bench, Wn 0.50 and Wp 2.37 um
CHECK_CELL = "rep_hvt_x8"
SIZING_TPHL = 106.4e-12
# a factor of 2 either way falls outside
CHECK_LIMITS = (0.7, 1.4)

# schematic chain of rep_hvt_x8 with its contacts as lumped resistors in each finger
CONTACTS = "contacts"
CONTACT_CELL = "rep_hvt_x8"
FINGERS = 10

# the sizing bench's widths, and the band draws each finger's pull-up as one gate
WN = 0.50
WP = 2.37
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

# Magic's sky130A.tech, ohms a licon
LICON_N = 185.0
LICON_P = 585.0

# licons by net in build/gds/rep_hvt_x8.gds at f077ba3: each 0.50 um pull-down strip holds 1 + 3 + 3 on
# VGND and 1 + 1 + 1 on Y, and the band six columns of seven on VPWR and five on Y
SOURCE_N = 14
DRAIN_N = 6
SOURCE_P = 42
DRAIN_P = 35

# not drawn: the two drains between gates in each strip with three columns as well, 3 + 3 + 1
DRAIN_N_WIDE = 14

# poly of the rc extraction of rep_hvt_x8 at f077ba3, from a pull-down gate to its bar and from a band
# gate to each of its two bars
GATE_N = 115.68
GATE_P = 448.26 / 2

CONTACT_DIFFUSION = {
    "sn": FINGERS * LICON_N / SOURCE_N,
    "dn": FINGERS * LICON_N / DRAIN_N,
    "sp": FINGERS * LICON_P / SOURCE_P,
    "dp": FINGERS * LICON_P / DRAIN_P,
}

# name in the table, suffix, resistors in each finger by device terminal
CONTACT_POINTS = (
    ("none", "none", {}),
    ("diffusion contacts", "diffusion", CONTACT_DIFFUSION),
    ("diffusion contacts and gate poly", "gates", {**CONTACT_DIFFUSION, "gn": GATE_N, "gp": GATE_P}),
    ("band p-diffusion sources alone", "band_sources", {"sp": CONTACT_DIFFUSION["sp"]}),
    ("diffusion contacts, three-column pull-down drains", "wide_drains",
     {**CONTACT_DIFFUSION, "dn": FINGERS * LICON_N / DRAIN_N_WIDE}),
)

# point none against the sizing bench's rep_hvt_x8, edge by edge: one pull-up gate a finger in place of
# two puts it up to 1.5 % under, and Wp 1.8 um in place of 2.37 um puts its tplh 7 % over
SIZING_TPLH = 106.4e-12
CONTACT_LIMITS = (0.97, 1.03)

NODE = re.compile(r"^(.+?)__label\d+x[nt]\d+$")
MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)(?:\s+targ=\s*(\S+)\s+trig=\s*(\S+))?")
FAILED = re.compile(r"^\.meas\s+\w+\s+(\w+)\s.*failed!$", re.IGNORECASE)
CELL_NAME = re.compile(r"^\w+$")


class ChainError(Exception):
    pass


def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ChainError("netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def net_of(node):
    match = NODE.match(node)
    return match[1] if match else node


def is_resistor(fields):
    return bool(fields) and fields[0][0] in "Rr"


def subcircuit(text):
    """Name and ports of the one subcircuit of an extracted netlist."""
    heads = [line.split() for line in joined(text) if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise ChainError(f"expected one subcircuit, found {len(heads)}")
    return heads[0][1], heads[0][2:]


def resistor_nets(text):
    nets = set()
    for line in joined(text):
        fields = line.split()
        if is_resistor(fields):
            nets.update(net_of(node) for node in fields[1:3])
    return nets


def keep_resistors(text, kept):
    """Keeps the resistors of the nets in kept and merges every node of any other net into the net itself."""
    lines = []
    for line in joined(text):
        fields = line.split()
        if is_resistor(fields):
            if len(fields) < 4:
                raise ChainError(f"unreadable resistor: {line}")
            first, second = net_of(fields[1]), net_of(fields[2])
            if first != second:
                raise ChainError(f"resistor {fields[0]} joins {first} and {second}")
            if first in kept:
                lines.append(line)
            continue

        if not fields or line.startswith(("*", ".")):
            lines.append(line)
            continue

        merged = [fields[0]] + [token if net_of(token) in kept else net_of(token) for token in fields[1:]]

        # a capacitor between two pieces of one shorted net carries no charge
        if fields[0][0] in "Cc" and merged[1] == merged[2]:
            continue
        lines.append(" ".join(merged))
    return "\n".join(lines) + "\n"


def rename(text, old, new):
    lines = []
    found = 0
    for line in joined(text):
        fields = line.split()
        if fields and fields[0].lower() in (".subckt", ".ends") and len(fields) > 1 and fields[1] == old:
            fields[1] = new
            found += 1
            line = " ".join(fields)
        lines.append(line)
    if found == 0:
        raise ChainError(f"no subcircuit {old} to rename")
    return "\n".join(lines) + "\n"


def hop_subcircuit(text):
    lines = text.splitlines()
    start = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", "hop"]]
    if len(start) != 1:
        raise ChainError("benches/sizing/chain.sp: expected one hop subcircuit")
    end = next((i for i in range(start[0], len(lines)) if lines[i].strip().lower().startswith(".ends")), None)
    if end is None:
        raise ChainError("benches/sizing/chain.sp: the hop subcircuit has no .ends")
    return "\n".join(lines[start[0]:end + 1])


def connection(port, suffix, node_in, node_out):
    if port == "A":
        return node_in
    if port == "Y":
        return node_out
    if port in ("VGND", "VNB"):
        return f"vgnd_{suffix}"
    if port in ("VPWR", "VPB"):
        return f"vpwr_{suffix}"
    raise ChainError(f"port {port} has no place in the chain")


def chain(name, ports, suffix):
    def instance(label, node_in, node_out):
        nodes = " ".join(connection(port, suffix, node_in, node_out) for port in ports)
        return f"x{label}_{suffix} {nodes} {name}"

    return "\n".join([
        f"* chain {suffix}",
        f"vvdd_{suffix} vpwr_{suffix} 0 {{vdd}}",
        f"vvgnd_{suffix} vgnd_{suffix} 0 0",
        f"vin_{suffix} a_{suffix} 0 pwl(0 0 {RISE_AT:g} 0 {RISE_AT + EDGE:g} {{vdd}} "
        f"{FALL_AT:g} {{vdd}} {FALL_AT + EDGE:g} 0)",
        instance("drv", f"a_{suffix}", f"drv_out_{suffix}"),
        f"xhop_drv_{suffix} drv_out_{suffix} dut_in_{suffix} hop",
        instance("dut", f"dut_in_{suffix}", f"dut_out_{suffix}"),
        f"xhop_dut_{suffix} dut_out_{suffix} dut_far_{suffix} hop",
        instance("rcv", f"dut_far_{suffix}", f"rcv_out_{suffix}"),
        f"xhop_rcv_{suffix} rcv_out_{suffix} rcv_far_{suffix} hop",
        f".meas tran tplh_{suffix} trig v(dut_in_{suffix}) val={{vdd/2}} fall=1 "
        f"targ v(dut_far_{suffix}) val={{vdd/2}} rise=1",
        f".meas tran tphl_{suffix} trig v(dut_in_{suffix}) val={{vdd/2}} rise=1 "
        f"targ v(dut_far_{suffix}) val={{vdd/2}} fall=1",
    ])


CONTROL = [
    ".control",
    "set num_threads=1",
    f"tran 1p {STOP:g}",
    f'echo "{SENTINEL}"',
    "",
    "* quit here, or batch mode measures the transient a second time after the sentinel",
    "quit",
    ".endc",
    ".end",
]


def head(title, netlists, hop, corner="tt"):
    if corner not in CORNERS:
        raise ChainError(f"no corner {corner}")
    section, vdd, temperature = CORNERS[corner]
    return [
        title,
        "",
        f".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {section}",
        *[f".include {netlist}" for netlist in netlists],
        "",
        f".param vdd={vdd}",
        f".temp {temperature}",
        "",
        hop,
        "",
    ]


def deck(cell, variants, hop, corner="tt"):
    """variants: (suffix, subcircuit name, ports, netlist file) for every chain of the session."""
    parts = [
        *head(f"Envat chain, {cell} on its extractions", [netlist for *_, netlist in variants], hop, corner),
        *[chain(name, ports, suffix) + "\n" for suffix, name, ports, _ in variants],
        *CONTROL,
    ]
    return "\n".join(parts) + "\n"


def parse(cell, text, log, suffixes):
    found = {}
    failed = set()
    complete = False
    for line in text.splitlines():
        line = line.strip()
        if line == SENTINEL:
            complete = True
            break
        match = FAILED.match(line)
        if match:
            failed.add(match[1].lower())
            continue
        match = MEASURE.match(line)
        if match:
            found[match[1].lower()] = match

    if not complete:
        raise ChainError(f"{cell}: the session stopped before its closing line, see {log}")
    results = {}
    for suffix in suffixes:
        result = {}
        for edge in ("tplh", "tphl"):
            match = found.get(f"{edge}_{suffix}")
            if f"{edge}_{suffix}" in failed:
                raise ChainError(f"{cell}: {edge}_{suffix} failed, see {log}")
            if match is None:
                raise ChainError(f"{cell}: {edge}_{suffix} is missing, see {log}")
            try:
                value, target = float(match[2]), float(match[3])
            except (TypeError, ValueError):
                raise ChainError(f"{cell}: {edge}_{suffix} failed, see {log}") from None
            if not value > 0:
                raise ChainError(f"{cell}: {edge}_{suffix} is {value}, see {log}")
            result[edge], result[f"{edge}_at"] = value, target
        results[suffix] = result
    return results


def edges_in_order(cell, results):
    """The driving copy and the cell both invert, so the rising output follows the rising ramp."""
    for suffix, result in results.items():
        if not RISE_AT < result["tplh_at"] < FALL_AT:
            raise ChainError(f"{cell}: tplh_{suffix} ends at {result['tplh_at']:.3e} s, outside the rising half of the ramp")
        if not FALL_AT < result["tphl_at"] < STOP:
            raise ChainError(f"{cell}: tphl_{suffix} ends at {result['tphl_at']:.3e} s, outside the falling half of the ramp")


def finger(name, resistors):
    """A finger of the contact chain, with a resistor between a device terminal and its net where one is given."""
    terminals = (("gn", "A"), ("dn", "Y"), ("sn", "VGND"), ("gp", "A"), ("dp", "Y"), ("sp", "VPWR"))
    unknown = set(resistors) - {terminal for terminal, _ in terminals}
    if unknown:
        raise ChainError(f"no terminal {' '.join(sorted(unknown))} in a finger")

    def node(terminal, net):
        return terminal if terminal in resistors else net

    def device(label, model, width, drain, gate, source, body):
        # diffusion of one unshared gate, as in the kit's xschem symbols
        return (f"x{label} {drain} {gate} {source} {body} {model} w={width} l=0.15 "
                f"ad={0.29 * width:.6g} as={0.29 * width:.6g} pd={2 * (width + 0.29):.6g} ps={2 * (width + 0.29):.6g} "
                f"nrd={0.29 / width:.6g} nrs={0.29 / width:.6g}")

    lines = [f".subckt {name} A VGND VNB VPB VPWR Y"]
    lines += [f"r{terminal} {terminal} {net} {resistors[terminal]:.6g}" for terminal, net in terminals if terminal in resistors]
    lines.append(device("n", NFET, WN, node("dn", "Y"), node("gn", "A"), node("sn", "VGND"), "VNB"))
    lines.append(device("p", PFET, WP, node("dp", "Y"), node("gp", "A"), node("sp", "VPWR"), "VPB"))
    lines.append(".ends")
    return "\n".join(lines)


def contact_deck(hop):
    ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    parts = head(f"Envat chain, the contacts of {CONTACT_CELL} as resistors in each finger of its schematic", [], hop)
    for _, suffix, resistors in CONTACT_POINTS:
        parts += [
            finger(f"finger_{suffix}", resistors),
            f".subckt cell_{suffix} {' '.join(ports)}",
            *[f"x{index} {' '.join(ports)} finger_{suffix}" for index in range(FINGERS)],
            ".ends",
            chain(f"cell_{suffix}", ports, suffix),
            "",
        ]
    parts += CONTROL
    return "\n".join(parts) + "\n"


def check_contacts(results):
    none = results["none"]
    for edge, sizing in (("tplh", SIZING_TPLH), ("tphl", SIZING_TPHL)):
        ratio = none[edge] / sizing
        print(f"contacts, point none, {edge} {none[edge] * 1e12:.1f} ps against {sizing * 1e12:.1f} ps "
              f"from the sizing chain: ratio {ratio:.3f}")
        if not CONTACT_LIMITS[0] <= ratio <= CONTACT_LIMITS[1]:
            raise ChainError(f"{CONTACTS}: {edge} of point none over the sizing figure is {ratio:.3f}, "
                             f"outside {CONTACT_LIMITS[0]} to {CONTACT_LIMITS[1]}")


def extract(cell, parasitics, folder, config=CONFIG):
    netlist = folder / parasitics / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    command = ["signoff", "extract", str(config), cell, "-D", f"parasitics={parasitics}",
               "--to", str(netlist.parent.relative_to(ROOT)), "--out", str((folder / f"extract_{parasitics}").relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        message = (result.stderr.strip() or result.stdout.strip()).splitlines()
        raise ChainError(f"{cell}: the {parasitics} extraction exited with {result.returncode}: "
                         f"{message[-1] if message else 'no message'}")
    if not netlist.exists():
        raise ChainError(f"{cell}: the {parasitics} extraction wrote no {netlist.relative_to(ROOT)}")
    return netlist.read_text()


def prepare(cell, folder):
    c_text = extract(cell, "c", folder)
    rc_text = extract(cell, "rc", folder)

    name, ports = subcircuit(c_text)
    if name != cell:
        raise ChainError(f"{cell}: the c extraction holds subcircuit {name}")
    if subcircuit(rc_text) != (name, ports):
        raise ChainError(f"{cell}: the c and rc extractions differ in name or ports")
    if resistor_nets(c_text):
        raise ChainError(f"{cell}: the c extraction holds resistors")

    nets = resistor_nets(rc_text)
    if not nets:
        if not cell.startswith(KIT_PREFIX):
            raise ChainError(f"{cell}: the rc extraction holds no resistor")
        chosen = VARIANTS[:1]
    else:
        chosen = VARIANTS

    variants = []
    for label, suffix, kept in chosen:
        text = c_text if suffix == "c" else rc_text
        if kept is not None:
            text = keep_resistors(text, kept)
        renamed = f"{cell}_{suffix}"
        netlist = f"{renamed}.spice"
        (folder / netlist).write_text(rename(text, cell, renamed))
        variants.append((suffix, renamed, ports, netlist))
    return variants


def simulate(name, folder, text, suffixes):
    (folder / "chain.sp").write_text(text)

    # the kit wants hsa compatibility before the deck is read, so it cannot go in the deck
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")

    log = folder / "ngspice.log"
    start = time.monotonic()
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - start
    if result.returncode != 0:
        raise ChainError(f"{name}: ngspice exited with {result.returncode}, see {log.relative_to(ROOT)}")
    results = parse(name, log.read_text(), log.relative_to(ROOT), suffixes)
    edges_in_order(name, results)
    return results, elapsed


def session(cell, hop):
    folder = RUNS / cell
    folder.mkdir(parents=True, exist_ok=True)
    if cell == CONTACTS:
        return simulate(cell, folder, contact_deck(hop), [suffix for _, suffix, _ in CONTACT_POINTS])
    variants = prepare(cell, folder)
    return simulate(cell, folder, deck(cell, variants, hop), [suffix for suffix, *_ in variants])


def check(results):
    tphl = results[CHECK_CELL]["c"]["tphl"]
    ratio = tphl / SIZING_TPHL
    print(f"{CHECK_CELL}, c extraction, tphl {tphl * 1e12:.1f} ps against {SIZING_TPHL * 1e12:.1f} ps "
          f"from the schematic in the sizing chain: ratio {ratio:.2f}")
    if not CHECK_LIMITS[0] <= ratio <= CHECK_LIMITS[1]:
        raise ChainError(f"{CHECK_CELL}: c tphl over the sizing figure is {ratio:.2f}, "
                         f"outside {CHECK_LIMITS[0]} to {CHECK_LIMITS[1]}")


def report_contacts(results):
    base = (results["none"]["tplh"] + results["none"]["tphl"]) / 2
    print(f"| point | resistors in each finger of {CONTACT_CELL} | tplh (ps) | tphl (ps) | tpd (ps) | over none |")
    print("|---|---|---|---|---|---|")
    for label, suffix, _ in CONTACT_POINTS:
        result = results[suffix]
        tpd = (result["tplh"] + result["tphl"]) / 2
        print(f"| {suffix} | {label} | {result['tplh'] * 1e12:.1f} | {result['tphl'] * 1e12:.1f} | "
              f"{tpd * 1e12:.1f} | {tpd / base:.3f} |")


def report(cells, results):
    labels = {suffix: label for label, suffix, _ in VARIANTS}
    print("| cell | extraction | tplh (ps) | tphl (ps) | tpd (ps) | over c |")
    print("|---|---|---|---|---|---|")
    for cell in cells:
        base = (results[cell]["c"]["tplh"] + results[cell]["c"]["tphl"]) / 2
        for suffix, result in results[cell].items():
            tpd = (result["tplh"] + result["tphl"]) / 2
            print(f"| {cell} | {labels[suffix]} | {result['tplh'] * 1e12:.1f} | {result['tphl'] * 1e12:.1f} | "
                  f"{tpd * 1e12:.1f} | {tpd / base:.3f} |")

    split = [cell for cell in cells if "rc" in results[cell]]
    if not split:
        return
    print("\nadded tpd over c (ps), and the share of the whole rc difference\n")
    print("| cell | rc | A only | Y only | supplies only | sum of the three |")
    print("|---|---|---|---|---|---|")
    for cell in split:
        tpd = {suffix: (result["tplh"] + result["tphl"]) / 2 for suffix, result in results[cell].items()}
        added = {suffix: (tpd[suffix] - tpd["c"]) * 1e12 for suffix in tpd if suffix != "c"}
        whole = added["rc"]
        parts = [f"{added[suffix]:.1f} ({added[suffix] / whole:.0%})" for suffix in ("rc_a", "rc_y", "rc_supplies")]
        total = sum(added[suffix] for suffix in ("rc_a", "rc_y", "rc_supplies"))
        print(f"| {cell} | {whole:.1f} | " + " | ".join(parts) + f" | {total:.1f} ({total / whole:.0%}) |")


def main(argv):
    if "PDK_ROOT" not in os.environ:
        print("error: PDK_ROOT is not set, and the decks read the kit's models through it", file=sys.stderr)
        return 1
    if not argv:
        print(f"usage: run.py [{CONTACTS}] CELL ...", file=sys.stderr)
        return 1
    bad = [cell for cell in argv if not CELL_NAME.match(cell)]
    if bad:
        print(f"error: not a cell name: {' '.join(bad)}", file=sys.stderr)
        return 1

    # the contact chain alone needs no extraction, so rep_hvt_x8 is added only beside other cells
    names = list(dict.fromkeys(argv))
    cells = [name for name in names if name != CONTACTS]
    if cells and CHECK_CELL not in cells:
        print(f"{CHECK_CELL} is added for the check against the sizing bench")
        cells.insert(0, CHECK_CELL)
    sessions = cells + [name for name in names if name == CONTACTS]

    tools = ["signoff", "ngspice"] if cells else ["ngspice"]
    for tool in tools:
        if shutil.which(tool) is None:
            print(f"error: {tool} is not on PATH", file=sys.stderr)
            return 1

    try:
        hop = hop_subcircuit(SIZING_CHAIN.read_text())
    except (OSError, ChainError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    results = {}
    elapsed = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=SESSIONS) as pool:
        jobs = {pool.submit(session, name, hop): name for name in sessions}
        for job in concurrent.futures.as_completed(jobs):
            name = jobs[job]
            try:
                results[name], elapsed[name] = job.result()
            except (ChainError, OSError) as error:
                message = str(error)
                if not message.startswith(f"{name}:"):
                    message = f"{name}: {message}"
                failures.append(message)
    if failures:
        for failure in failures:
            print(f"error: {failure}", file=sys.stderr)
        return 1

    if cells:
        report(cells, results)
    if CONTACTS in results:
        if cells:
            print()
        report_contacts(results[CONTACTS])
    print("\nsession times: " + ", ".join(f"{name} {elapsed[name]:.0f} s" for name in sessions))
    print()
    try:
        if cells:
            check(results)
        if CONTACTS in results:
            check_contacts(results[CONTACTS])
    except ChainError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
