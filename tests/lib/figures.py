#!/usr/bin/env python3
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "envat.limits.toml"
LIB = ROOT / "build" / "lib"
VERILOG = ROOT / "build" / "verilog"
NETLISTS = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "figures"
SENTINEL = "figures complete"

# 1 mm of minimum-width met3, the reference hop's ladder from the kit's technology LEF
WIRE_OHM_PER_MM = 156.7
WIRE_PF_PER_MM = 0.0857
HOP_MM = 2
SECTIONS_PER_MM = 10

# the far end of a hop needs a realistic slew into its driver: this ramp drives the first of two stages
FIRST_SLEW_NS = 0.3

# the cell and the grid corner whose energy is simulated again, far from the point signoff takes
ENERGY_CELL = "rep_hvt_x8"
ENERGY_POINT = (0.5, 0.25)
CAPACITANCE_CELL = "rep_hvt_x8"
CAPACITANCE_POINT = (0.05, 0.001)
TIE = "envat_tie"
STACK = "envat_stack_lvt_x8"
STACK_STAGE = "rep_lvt_x8"

# bounds, each tight enough to catch a factor of 2 or a swapped edge
LOAD_ROOM = (1.0, 1.3)
SLEW_ROOM = (1.0, 1.5)
ENERGY_SHARE = 0.03
DELAY_SHARE = 0.01
SLEW_SHARE = 0.02
CAPACITANCE_SHARE = 0.02
STACK_SHARE = 0.01
LEAKAGE_FLOOR_W = 1e-15

# Between grid points, where the timer interpolates: the slowest cell at the slow corner, in the middle
# of the cells of the grid with the sharpest bend. A 5 by 5 grid leaves the tables a few percent under
# ngspice there, about 5 % on rep_svtdn_x8's rising edge.
BETWEEN_CELL = "rep_svtdn_x8"
BETWEEN_POINT = (0.35, 0.03)
BETWEEN_SHARE = 0.06

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"\\]+')
RESULT = re.compile(r"^figure (\S+) =\s*(\S*)$")


class FigureError(Exception):
    pass


class Group:
    def __init__(self, kind, name):
        self.kind, self.name, self.simple, self.complex, self.groups = kind, name, {}, {}, []

    def find(self, kind, name=None):
        found = [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]
        if len(found) != 1:
            raise FigureError(f"{self.kind} {self.name}: {len(found)} groups {kind} {name or ''}".rstrip())
        return found[0]

    def value(self, name):
        if name not in self.simple:
            raise FigureError(f"{self.kind} {self.name} has no {name}")
        return self.simple[name]


def parse_liberty(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    tokens = TOKEN.findall(text)
    at = 0

    def take(expected=None):
        nonlocal at
        if at >= len(tokens):
            raise FigureError("the Liberty file ends early")
        token = tokens[at]
        at += 1
        if expected is not None and token != expected:
            raise FigureError(f"expected {expected}, found {token}")
        return token

    def word(token):
        return token[1:-1] if token.startswith('"') else token

    def body(group):
        while True:
            name = take()
            if name == "}":
                return group
            mark = take()
            if mark == ":":
                group.simple[name] = word(take())
                take(";")
            elif mark == "(":
                values = []
                while (token := take()) != ")":
                    if token != ",":
                        values.append(word(token))
                if tokens[at] == "{":
                    take("{")
                    group.groups.append(body(Group(name, values[0] if values else None)))
                else:
                    take(";")
                    group.complex[name] = values
            else:
                raise FigureError(f"unexpected {mark} after {name}")

    take("library")
    take("(")
    name = word(take())
    take(")")
    take("{")
    library = body(Group("library", name))
    if at != len(tokens):
        raise FigureError("text after the library group")
    return library


def numbers(text):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise FigureError(f"not a list of numbers: {text!r}") from None


def entry(table, slew, load):
    """The text of a table entry at a point that must be on both of its indices."""
    slews, loads = numbers(table.complex["index_1"][0]), numbers(table.complex["index_2"][0])
    matches = [(i, j) for i, s in enumerate(slews) for j, l in enumerate(loads)
               if abs(s - slew) <= 1e-9 * s and abs(l - load) <= 1e-9 * l]
    if not matches:
        raise FigureError(f"{table.kind}: slew {slew} ns and load {load} pF is no point of the table")
    i, j = matches[0]
    return [word.strip() for word in table.complex["values"][i].split(",")][j]


def between(axis, value):
    """The two indices around a value and its share of the way from the first, refusing a value
    outside the axis."""
    if not axis[0] <= value <= axis[-1]:
        raise FigureError(f"{value} lies outside the index {axis[0]} to {axis[-1]}")
    for k in range(len(axis) - 1):
        if axis[k] <= value <= axis[k + 1]:
            return k, (value - axis[k]) / (axis[k + 1] - axis[k])
    raise FigureError(f"index not increasing: {axis}")


def at_point(table, slew, load):
    """Bilinear between the four entries around a point of input slew (ns) and load (pF), as the timer
    interpolates."""
    slews, loads = numbers(table.complex["index_1"][0]), numbers(table.complex["index_2"][0])
    rows = [numbers(row) for row in table.complex["values"]]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise FigureError(f"{table.kind}: values do not fill {len(slews)} by {len(loads)}")
    i, u = between(slews, slew)
    j, v = between(loads, load)
    low = rows[i][j] * (1 - v) + rows[i][j + 1] * v
    high = rows[i + 1][j] * (1 - v) + rows[i + 1][j + 1] * v
    return low * (1 - u) + high * u


def arc(cell, output):
    pin = cell.find("pin", output)
    return pin.find("timing"), pin.find("internal_power")


def repeaters(library):
    return [cell for cell in library.groups if cell.kind == "cell" and any(
        pin.kind == "pin" and pin.simple.get("function") == "(!A)" for pin in cell.groups)]


def ratio(name, value, reference, low, high):
    if not reference > 0 or not low <= value / reference <= high:
        raise FigureError(f"{name}: {value:.6g} against {reference:.6g}, outside {low} to {high} times")
    return f"{name}: {value:.6g} against {reference:.6g} ({value / reference:.3f})"


def near(name, value, reference, allowed):
    if not abs(value - reference) <= allowed:
        raise FigureError(f"{name}: {value:.6g} against {reference:.6g}, more than {allowed:.3g} apart")
    return f"{name}: {value:.6g} against {reference:.6g}"


def corners():
    with LIMITS.open("rb") as file:
        limits = tomllib.load(file)
    return {c["name"]: (Path(c["lib"][0]).name, c["vdd"], c["temp"], c["process"]) for c in limits["corner"]}


def libraries():
    found = {}
    for corner, (file, *_rest) in corners().items():
        path = LIB / file
        if not path.exists():
            raise FigureError(f"{path.relative_to(ROOT)} is missing; make lib writes it")
        found[corner] = parse_liberty(path.read_text())
    return found


def timed(library):
    """The cells with timing arcs, and each arc's input, output and timing group."""
    for cell in [g for g in library.groups if g.kind == "cell"]:
        arcs = [(timing.value("related_pin"), pin, timing) for pin in cell.groups if pin.kind == "pin"
                for timing in pin.groups if timing.kind == "timing"]
        if arcs:
            yield cell, arcs


def last_indices(library):
    """max_transition of an input and max_capacitance of an output are the last index of their arcs' tables."""
    lines = []
    for cell, arcs in timed(library):
        for source, pin, timing in arcs:
            table = timing.find("cell_rise")
            last_slew = numbers(table.complex["index_1"][0])[-1]
            last_load = numbers(table.complex["index_2"][0])[-1]
            lines.append(near(f"{cell.name} {source} max_transition", float(cell.find("pin", source).value("max_transition")), last_slew, 0))
            lines.append(near(f"{cell.name} {pin.name} max_capacitance", float(pin.value("max_capacitance")), last_load, 0))
    return lines


def load_room(library, corner):
    """The last load is 2 mm of met3 and the heaviest receiver of the library."""
    heaviest = max(float(pin.value("capacitance")) for cell in repeaters(library) for pin in cell.groups
                   if pin.kind == "pin" and pin.simple.get("direction") == "input")
    hop = HOP_MM * WIRE_PF_PER_MM + heaviest
    most = max(float(cell.find("pin", "Y").value("max_capacitance")) for cell in repeaters(library))
    return ratio(f"{corner} max_capacitance over 2 mm of met3 and a {heaviest:.4f} pF receiver", most, hop, *LOAD_ROOM)


def ladder(name, millimetres):
    sections = millimetres * SECTIONS_PER_MM
    ohms = WIRE_OHM_PER_MM / SECTIONS_PER_MM
    farads = WIRE_PF_PER_MM * 1e-12 / SECTIONS_PER_MM
    lines = [f".subckt {name} near far"]
    for k in range(sections):
        a = "near" if k == 0 else f"n{k}"
        b = "far" if k == sections - 1 else f"n{k + 1}"
        lines += [f"r{k} {a} {b} {ohms:.6g}", f"c{k}a {a} 0 {farads / 2:.6g}", f"c{k}b {b} 0 {farads / 2:.6g}"]
    return "\n".join(lines + [".ends"])


def supplies(tag, vdd):
    return [f"v{tag}_vpwr {tag}_vpwr 0 {vdd}", f"v{tag}_vpb {tag}_vpb 0 {vdd}", f"v{tag}_vgnd {tag}_vgnd 0 0"]


def instance(tag, cell, a, y):
    """A repeater on supplies of its own, ports in the extracted netlist's order A Y VGND VNB VPB VPWR."""
    return f"x{tag} {a} {y} {tag}_vgnd {tag}_vgnd {tag}_vpb {tag}_vpwr {cell}"


def ramp(name, node, start, slew_ns, vdd, rising):
    low, high = (0, vdd) if rising else (vdd, 0)
    return f"v{name} {node} 0 pwl(0 {low} {start:.6g} {low} {start + slew_ns * 1e-9 / 0.6:.6g} {high})"


def deck(title, corner, cells, body, control):
    process = corners()[corner][3]
    vdd, temp = corners()[corner][1], corners()[corner][2]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FigureError("PDK_ROOT is not set")
    lines = [f"* {title}", f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {process}", f".temp {temp}"]
    for cell in sorted(set(cells)):
        netlist = NETLISTS / f"{cell}.spice"
        if not netlist.exists():
            raise FigureError(f"{netlist.relative_to(ROOT)} is missing; make lib extracts it")
        lines.append(f".include {netlist}")
    lines += [ladder("hop", HOP_MM), *body, ".option method=gear reltol=1e-4", ".control", "set num_threads=1", *control,
              f'echo "{SENTINEL}"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", vdd


def simulate(name, text):
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    with (folder / "ngspice.log").open("w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    return read_results(name, status, (folder / "ngspice.log").read_text())


def read_results(name, status, log):
    if status != 0:
        raise FigureError(f"{name}: ngspice exited with {status}")
    if SENTINEL not in log.splitlines():
        raise FigureError(f"{name}: ngspice stopped before its closing line")
    results = {}
    for line in log.splitlines():
        match = RESULT.match(line.strip())
        if match:
            try:
                results[match[1]] = float(match[2])
            except ValueError:
                raise FigureError(f"{name}: {match[1]} has no value") from None
    return results


def figure(results, name):
    if name not in results:
        raise FigureError(f"no figure {name} in the run")
    return results[name]


def typical_run(library, corner="tt"):
    vdd = corners()[corner][1]
    body, control, cells = [], [], []
    start = 0.2e-9

    # energy at the far corner of the grid, each edge on its own supplies
    slew, load = ENERGY_POINT
    for tag, rising in (("er", True), ("ef", False)):
        cells.append(ENERGY_CELL)
        body += supplies(tag, vdd) + [instance(tag, ENERGY_CELL, f"{tag}_a", f"{tag}_y"),
                                      ramp(f"{tag}_in", f"{tag}_a", start, slew, vdd, rising), f"c{tag} {tag}_y 0 {load}p"]

    # delays and slews of every repeater at the Verilog point
    verilog = verilog_point((VERILOG / f"{ENERGY_CELL}.v").read_text(), ENERGY_CELL)
    for cell in repeaters(library):
        for edge, rising in (("r", True), ("f", False)):
            tag = f"d{edge}_{cell.name}"
            cells.append(cell.name)
            body += supplies(tag, vdd) + [instance(tag, cell.name, f"{tag}_a", f"{tag}_y"),
                                          ramp(f"{tag}_in", f"{tag}_a", start, verilog[0], vdd, rising), f"c{tag} {tag}_y 0 {verilog[1]}p"]

    # pin capacitance, charge over swing
    slew, load = CAPACITANCE_POINT
    for tag, rising in (("cr", True), ("cf", False)):
        cells.append(CAPACITANCE_CELL)
        body += supplies(tag, vdd) + [instance(tag, CAPACITANCE_CELL, f"{tag}_a", f"{tag}_y"),
                                      ramp(f"{tag}_in", f"{tag}_a", start, slew, vdd, rising), f"c{tag} {tag}_y 0 {load}p"]

    stop = 8e-9
    control += ["tran 5p 8n 0 10p"]
    for tag in ("er", "ef"):
        control += [f"meas tran q_{tag} integ i(v{tag}_vpwr) from={start} to={stop}",
                    f"meas tran qb_{tag} integ i(v{tag}_vpb) from={start} to={stop}",
                    f"meas tran i_{tag} find i(v{tag}_vpwr) at={stop}",
                    f"let e_{tag} = -{vdd} * (q_{tag} + qb_{tag})",
                    f"let p_{tag} = -{vdd} * i_{tag}",
                    f'echo "figure energy_{tag} = $&e_{tag}"', f'echo "figure end_power_{tag} = $&p_{tag}"']
    for cell in repeaters(library):
        for edge, rising in (("r", True), ("f", False)):
            tag = f"d{edge}_{cell.name}"
            into, out = ("rise", "fall") if rising else ("fall", "rise")
            high, low = 0.8 * vdd, 0.2 * vdd
            first, second = (high, low) if rising else (low, high)
            control += [f"meas tran t_{tag} trig v({tag}_a) val={vdd / 2} {into}=1 targ v({tag}_y) val={vdd / 2} {out}=1",
                        f"meas tran s_{tag} trig v({tag}_y) val={first} {out}=1 targ v({tag}_y) val={second} {out}=1",
                        f'echo "figure delay_{tag} = $&t_{tag}"', f'echo "figure slew_{tag} = $&s_{tag}"']
    for tag in ("cr", "cf"):
        control += [f"meas tran q_{tag} integ i(v{tag}_in) from={start} to={start + CAPACITANCE_POINT[0] * 1e-9 / 0.6 + 1e-9}",
                    f'echo "figure charge_{tag} = $&q_{tag}"']
    text, vdd = deck("second computation of the typical Liberty's figures", corner, cells + [TIE], body + tie(vdd), control + tie_control())
    return simulate(f"{corner}_typical", text), vdd


def tie(vdd):
    return [f"vtie_vpwr tie_vpwr 0 {vdd}", f"vtie_vpb tie_vpb 0 {vdd}", f"xtie tie_hi tie_lo 0 0 tie_vpb tie_vpwr {TIE}"]


def tie_control():
    return ["option gmin=1e-15", "op", "let p_tie = -(v(tie_vpwr) * i(vtie_vpwr) + v(tie_vpb) * i(vtie_vpb))", 'echo "figure tie_power = $&p_tie"']


def slow_run(library, corner="ss"):
    vdd = corners()[corner][1]
    heaviest = max(repeaters(library), key=lambda c: float(c.find("pin", "A").value("capacitance"))).name
    body, cells, control = [], [heaviest], ["tran 10p 12n 0 40p"]
    for cell in repeaters(library):
        tag = f"h_{cell.name}"
        cells.append(cell.name)
        body += supplies(tag, vdd) + [
            f"v{tag}_in {tag}_a 0 pwl(0 0 0.2n 0 {0.2e-9 + FIRST_SLEW_NS * 1e-9 / 0.6:.6g} {vdd} 6n {vdd} {6e-9 + FIRST_SLEW_NS * 1e-9 / 0.6:.6g} 0)",
            instance(f"{tag}_1", cell.name, f"{tag}_a", f"{tag}_y1").replace(f"{tag}_1_", f"{tag}_"),
            f"x{tag}_w1 {tag}_y1 {tag}_f1 hop",
            instance(f"{tag}_2", cell.name, f"{tag}_f1", f"{tag}_y2").replace(f"{tag}_2_", f"{tag}_"),
            f"x{tag}_w2 {tag}_y2 {tag}_f2 hop",
            instance(f"{tag}_3", heaviest, f"{tag}_f2", f"{tag}_y3").replace(f"{tag}_3_", f"{tag}_"),
        ]
        control += [f"meas tran r_{tag} trig v({tag}_f2) val={0.2 * vdd} rise=1 targ v({tag}_f2) val={0.8 * vdd} rise=1",
                    f"meas tran f_{tag} trig v({tag}_f2) val={0.8 * vdd} fall=1 targ v({tag}_f2) val={0.2 * vdd} fall=1",
                    f'echo "figure far_rise_{cell.name} = $&r_{tag}"', f'echo "figure far_fall_{cell.name} = $&f_{tag}"']
    slew, load = BETWEEN_POINT
    for edge, rising in (("r", True), ("f", False)):
        tag = f"b{edge}"
        cells.append(BETWEEN_CELL)
        into, out = ("rise", "fall") if rising else ("fall", "rise")
        body += supplies(tag, vdd) + [instance(tag, BETWEEN_CELL, f"{tag}_a", f"{tag}_y"),
                                      ramp(f"{tag}_in", f"{tag}_a", 0.2e-9, slew, vdd, rising), f"c{tag} {tag}_y 0 {load}p"]
        control += [f"meas tran t_{tag} trig v({tag}_a) val={vdd / 2} {into}=1 targ v({tag}_y) val={vdd / 2} {out}=1",
                    f'echo "figure between_{tag} = $&t_{tag}"']
    text, vdd = deck("far-end slew of 2 mm of met3 at the slow corner", corner, cells + [TIE], body + tie(vdd), control + tie_control())
    return simulate(f"{corner}_far_end", text), vdd


def verilog_point(text, cell):
    first = text.splitlines()[0] if text else ""
    match = re.search(r"at (\S+) ns and (\S+) pF$", first)
    if not first.startswith("// generated by envat lib") or not match:
        raise FigureError(f"{cell}.v does not say in its first line that it is generated, and at which point")
    return float(match[1]), float(match[2])


def verilog_delays(library, folder=VERILOG):
    """Every specify delay is the tt table entry at the point its file states."""
    lines, delays = [], {}
    for cell, arcs in timed(library):
        text = (folder / f"{cell.name}.v").read_text()
        slew, load = verilog_point(text, cell.name)
        found = re.findall(r"\((\w+) -=> (\w+)\) = \(([^,]+), ([^)]+)\);", text)
        if len(found) != len(arcs):
            raise FigureError(f"{cell.name}.v has {len(found)} specify delays for {len(arcs)} arcs")
        for source, target, rise, fall in found:
            timing = cell.find("pin", target).find("timing")
            if timing.value("related_pin") != source:
                raise FigureError(f"{cell.name}: the timing of {target} is not from {source}")
            for edge, text_value in (("cell_rise", rise), ("cell_fall", fall)):
                expected = entry(timing.find(edge), slew, load)
                if text_value.strip() != expected:
                    raise FigureError(f"{cell.name} {source} to {target}: Verilog {edge} {text_value} is not the table entry {expected}")
            delays[(cell.name, source)] = (float(rise), float(fall))
            lines.append(f"{cell.name} {source} -=> {target}: ({rise}, {fall}) are cell_rise and cell_fall at {slew} ns and {load} pF")
    return lines, delays


def verilog_entries(library):
    return verilog_delays(library)[0]


def main():
    lines, failures = [], []

    def check(function, *args):
        try:
            result = function(*args)
            lines.extend(result if isinstance(result, list) else [result])
            return result
        except (FigureError, OSError, KeyError, IndexError, ValueError) as error:
            failures.append(f"{function.__name__}: {error}")
            return None

    try:
        libs = libraries()
    except (FigureError, OSError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for corner, library in libs.items():
        check(last_indices, library)
        check(load_room, library, corner)
    check(stack_leakage, libs)
    check(verilog_entries, libs["tt"])
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        typical = pool.submit(typical_run, libs["tt"])
        slow = pool.submit(slow_run, libs["ss"])
        check(typical_figures, libs["tt"], typical)
        check(slow_figures, libs["ss"], slow)
    for line in lines:
        print(line)
    for failure in failures:
        print(f"figures: {failure}", file=sys.stderr)
    return 1 if failures else 0


def stack_leakage(libs):
    """Each one-high state of the stack leaks what one rep_lvt_x8 leaks in both states."""
    lines = []
    for corner, library in libs.items():
        stage = {g.simple["when"]: float(g.value("value")) for g in library.find("cell", STACK_STAGE).groups if g.kind == "leakage_power"}
        both = stage["A"] + stage["!A"]
        states = {g.simple["when"]: float(g.value("value")) for g in library.find("cell", STACK).groups if g.kind == "leakage_power"}
        for when in ("A0&!A1", "!A0&A1"):
            lines.append(near(f"{corner} {STACK} {when} leakage (nW) over {STACK_STAGE} in both states", states[when], both, STACK_SHARE * both))
    return lines


def typical_figures(library, run):
    results, vdd = run.result()
    lines = []
    slew, load = ENERGY_POINT
    half = 0.5 * load * 1e-12 * vdd * vdd
    _, power = arc(library.find("cell", ENERGY_CELL), "Y")
    window = 8e-9 - 0.2e-9
    for tag, table in (("ef", "rise_power"), ("er", "fall_power")):
        internal = figure(results, f"energy_{tag}") - figure(results, f"end_power_{tag}") * window - half
        listed = float(entry(power.find(table), slew, load)) * 1e-12
        lines.append(near(f"{ENERGY_CELL} {table} at {slew} ns and {load} pF (J)", listed, internal, ENERGY_SHARE * half))

    _, delays = verilog_delays(library)
    point = verilog_point((VERILOG / f"{ENERGY_CELL}.v").read_text(), ENERGY_CELL)
    for cell in repeaters(library):
        rise, fall = delays[(cell.name, "A")]
        timing, _ = arc(cell, "Y")
        rise_slew = float(entry(timing.find("rise_transition"), *point))
        fall_slew = float(entry(timing.find("fall_transition"), *point))
        for name, listed, simulated, share in (("Verilog rise delay", rise, figure(results, f"delay_df_{cell.name}"), DELAY_SHARE),
                                               ("Verilog fall delay", fall, figure(results, f"delay_dr_{cell.name}"), DELAY_SHARE),
                                               ("rise_transition", rise_slew, figure(results, f"slew_df_{cell.name}"), SLEW_SHARE),
                                               ("fall_transition", fall_slew, figure(results, f"slew_dr_{cell.name}"), SLEW_SHARE)):
            lines.append(ratio(f"{cell.name} {name} at the Verilog point (ns)", listed, simulated * 1e9, 1 - share, 1 + share))

    pin = library.find("cell", CAPACITANCE_CELL).find("pin", "A")
    for tag, name in (("cr", "rise_capacitance"), ("cf", "fall_capacitance")):
        simulated = abs(figure(results, f"charge_{tag}")) / vdd * 1e12
        lines.append(ratio(f"{CAPACITANCE_CELL} A {name} (pF)", float(pin.value(name)), simulated, 1 - CAPACITANCE_SHARE, 1 + CAPACITANCE_SHARE))
    lines.append(tie_leakage(library, results, "tt"))
    return lines


def tie_leakage(library, results, corner):
    listed = float(library.find("cell", TIE).value("cell_leakage_power")) * 1e-9
    return near(f"{corner} {TIE} cell_leakage_power (W)", listed, figure(results, "tie_power"), LEAKAGE_FLOOR_W)


def slow_figures(library, run):
    results, _ = run.result()
    worst = max(figure(results, f"far_{edge}_{cell.name}") for cell in repeaters(library) for edge in ("rise", "fall")) * 1e9
    most = max(float(cell.find("pin", "A").value("max_transition")) for cell in repeaters(library))
    lines = [ratio("ss max_transition over the far-end slew of 2 mm of met3 (ns)", most, worst, *SLEW_ROOM),
             tie_leakage(library, results, "ss")]
    return lines + between_points(library, results)


def between_points(library, results):
    """Both delays of one cell at a point between grid points, interpolated as the timer does, against
    a transient at that point. The input rising gives cell_fall."""
    timing = library.find("cell", BETWEEN_CELL).find("pin", "Y").find("timing")
    slew, load = BETWEEN_POINT
    lines = []
    for tag, table in (("bf", "cell_rise"), ("br", "cell_fall")):
        listed = at_point(timing.find(table), slew, load)
        simulated = figure(results, f"between_{tag}") * 1e9
        lines.append(ratio(f"ss {BETWEEN_CELL} {table} between grid points at {slew} ns and {load} pF (ns)", listed, simulated,
                           1 - BETWEEN_SHARE, 1 + BETWEEN_SHARE))
    return lines


if __name__ == "__main__":
    sys.exit(main())
