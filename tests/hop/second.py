#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests" / "lib"))
import figures as liberty

CELL = "rep_hvt_x8"
CORNER = "tt"
BENCH = "hop_hvt_x8"
RUN_LOG = ROOT / "build" / "signoff" / "envat" / "spec" / BENCH / CORNER / "run.log"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY = ROOT / "lib" / "envat__tt_025C_1v80.lib"
LADDER = ROOT / "benches" / "wire_met3_1mm.sp"
LIMITS = ROOT / "signoff" / "envat.limits.toml"
WORK = ROOT / "build" / "second"
SENTINEL = "second computation complete"

# 1 mm of minimum-width met3, the hand figure of the ladder's total
WIRE_PF = 0.0857

# the hop deck's ramp into the first copy, 125 ps rail to rail
INPUT_SLEW_NS = 0.075

# bounds, each tight enough to catch a factor of 2
ENERGY_SHARE = 0.30
FALL_SHARE = 0.10
LEAKAGE_SHARE = 0.20
DELAY_SHARE = 0.20

# Junction and overlap figures of the kit's model bins at tt for the cell's two device sizes (nshort_model.48
# and phighvt_model.32 of the combined models). Each junction is its zero-bias capacitance (F/m2 or F/m),
# grading and built-in potential (V), and the perimeters of the netlist include the gate edge (permod 1).
DEVICES = {
    "sky130_fd_pr__nfet_01v8": {
        "w": 0.5, "l": 0.15, "cgdo": 2.44907e-10,
        "area": (1.35e-3, 0.44, 0.729), "side": (3.67354e-11, 0.0009, 0.2), "gate": (2.38233e-10, 0.8, 0.95578),
    },
    "sky130_fd_pr__pfet_01v8_hvt": {
        "w": 2.37, "l": 0.15, "cgdo": 5.93202e-11,
        "area": (7.461e-4, 0.34629, 0.6587), "side": (9.27832e-11, 0.26859, 0.7418), "gate": (2.4794e-10, 0.70393, 1.3925),
    },
}
NFET, PFET = DEVICES

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
WANTED = ("tplh_ps", "tphl_ps", "leak_in0_nw", "leak_in1_nw", "energy_rise_fj", "energy_fall_fj")


class SecondError(Exception):
    pass


def hop_figures(text, wanted=WANTED):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match[1] not in wanted:
            continue
        if not NUMBER.match(match[2]) or not math.isfinite(float(match[2])):
            raise SecondError(f"{match[1]} has no value: {line.strip()}")
        value = float(match[2])
        if match[1] in found and found[match[1]] != value:
            raise SecondError(f"{match[1]} printed twice, {found[match[1]]:g} and {value:g}")
        found[match[1]] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SecondError(f"no {', '.join(missing)} in the hop log")
    return found


def corner():
    with LIMITS.open("rb") as file:
        corners = {c["name"]: c for c in tomllib.load(file)["corner"]}
    return corners[CORNER]


# extracted netlist

def on_y(net):
    return net == "Y" or net.startswith("Y__")


def net_of(node):
    return node.split("__")[0]


def devices(text):
    """Each transistor as its model, width and the area and perimeter of its side on Y."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        drain, _gate, source, _bulk, model = fields[1:6]
        values = {}
        for field in fields[6:]:
            key, _, value = field.partition("=")
            values[key.lower()] = float(value)
        if model not in DEVICES:
            raise SecondError(f"{model} has no junction figures here")
        size = DEVICES[model]
        if abs(values["w"] - size["w"]) > 1e-9 or abs(values["l"] - size["l"]) > 1e-9:
            raise SecondError(f"{fields[0]}: {model} of w={values['w']} l={values['l']} is not the bin of its figures")
        if on_y(drain) == on_y(source):
            raise SecondError(f"{fields[0]} does not have exactly one side on Y")
        area, perimeter = (values["ad"], values["pd"]) if on_y(drain) else (values["as"], values["ps"])
        found.append((model, values["w"], area, perimeter))
    if {model for model, *_ in found} != set(DEVICES):
        raise SecondError("the netlist lacks a pull-down or a pull-up")
    return found


def wiring(text):
    """Extracted capacitance from Y to every other net, in F, by net."""
    by_net = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        first, second, value = fields[1], fields[2], float(fields[3])
        if on_y(first) != on_y(second):
            other = net_of(second if on_y(first) else first)
            by_net[other] = by_net.get(other, 0.0) + value
    return by_net


def swing(capacitance, grading, potential, vdd):
    """A junction's charge over a reverse bias of 0 to vdd, over vdd."""
    return capacitance * potential / (1 - grading) * ((1 + vdd / potential) ** (1 - grading) - 1) / vdd


def drain_capacitance(text, vdd):
    """The drains on Y over the swing, their overlap and the extracted wiring of Y, in F. The overlap and the
    wiring to A count twice, as the input moves against the output."""
    junction = overlap = 0.0
    for model, width, area, perimeter in devices(text):
        size = DEVICES[model]
        junction += area * 1e-12 * swing(*size["area"], vdd)
        junction += (perimeter - width) * 1e-6 * swing(*size["side"], vdd)
        junction += width * 1e-6 * swing(*size["gate"], vdd)
        overlap += 2 * width * 1e-6 * size["cgdo"]
    by_net = wiring(text)
    wires = sum(by_net.values()) + by_net.get("A", 0.0)
    return junction, overlap, wires


# checks

def within(name, value, reference, share):
    if not reference > 0 or not abs(value - reference) <= share * reference:
        raise SecondError(f"{name}: {value:.4g} against {reference:.4g}, more than {share:.0%} apart")
    return f"{name}: {value:.4g} against {reference:.4g} ({value / reference:.3f})"


def energy(rise_fj, fall_fj, receiver_pf, drain_pf, vdd):
    hand = (WIRE_PF + receiver_pf + drain_pf) * vdd * vdd * 1e3
    lines = [within("rising edge's supply energy (fJ) over (C_wire + C_receiver + C_drain) x vdd^2", rise_fj, hand, ENERGY_SHARE)]
    if not abs(fall_fj) <= FALL_SHARE * rise_fj:
        raise SecondError(f"falling edge's supply energy {fall_fj:.4g} fJ is not under {FALL_SHARE:.0%} of the rising edge's {rise_fj:.4g} fJ")
    lines.append(f"falling edge's supply energy: {fall_fj:.4g} fJ, {abs(fall_fj) / rise_fj:.1%} of the rising edge's")
    return lines


def leakage(figures, alone_nw):
    return [within(f"leakage with A at {state[-1]} (nW) over its off devices alone", figures[f"leak_{state}_nw"], alone_nw[state], LEAKAGE_SHARE)
            for state in ("in0", "in1")]


def delays(figures, timer_ps):
    return [within(f"static timer's {name} (ps) against the hop bench's", timer_ps[name], figures[f"{name}_ps"], DELAY_SHARE)
            for name in ("tplh", "tphl")]


# off devices alone

def off_devices(text):
    """For each device kind, its gate width, its total width and its side on Y per um."""
    kinds = {}
    for model, width, area, perimeter in devices(text):
        gate, total, areas, perimeters = kinds.get(model, (width, 0.0, 0.0, 0.0))
        kinds[model] = (gate, total + width, areas + area, perimeters + perimeter)
    return {model: (gate, total, areas / total, perimeters / total) for model, (gate, total, areas, perimeters) in kinds.items()}


def alone_deck(kinds, setting):
    """An nfet off with its drain at vdd (A low) and a pfet off with its drain at 0 (A high), each one gate
    of the cell's width with its drawn diffusion per um, and each again 1 um wide for comparison. The bulk
    has a source of its own, so that its share is seen."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SecondError("PDK_ROOT is not set")
    lines = [f"* {CELL}'s off devices alone", f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {setting['process']}",
             f".temp {setting['temp']}"]
    vdd = setting["vdd"]
    control = []
    for tag, model in (("n", NFET), ("p", PFET)):
        gate, _total, area, perimeter = kinds[model]
        for suffix, width in (("", gate), ("_unit", 1.0)):
            name, supply = f"off_{tag}{suffix}", f"{tag}{suffix}_vdd"
            diffusion = f"ad={area * width:.6g} pd={perimeter * width:.6g} as={area * width:.6g} ps={perimeter * width:.6g}"
            bulk = f"{tag}{suffix}_bulk"
            terminals = f"{supply} 0 0 {bulk}" if tag == "n" else f"0 {supply} {supply} {bulk}"
            lines += [f"x{name} {terminals} {model} w={width:g} l={DEVICES[model]['l']} {diffusion}", f"v{name} {supply} 0 {vdd}",
                      f"v{name}_bulk {bulk} 0 {0 if tag == 'n' else vdd}"]
            if tag == "n":
                control += [f"let {name} = -i(v{name})", f"let {name}_bulk = i(v{name}_bulk)"]
            else:
                control += [f"let {name} = -i(v{name}) - i(v{name}_bulk)", f"let {name}_bulk = -i(v{name}_bulk)"]
            control += [f'echo "{name} = $&{name}"', f'echo "{name}_bulk = $&{name}_bulk"']
    lines += [".control", "set num_threads=1",
              "* the default gmin of 1e-12 S across each junction is far over an HVt device's pA",
              "option gmin=1e-15", "op", *control, f'echo "{SENTINEL}"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def alone_leakage(kinds, currents, vdd):
    """nW of each state, from the off device's current per um of width times the cell's width."""
    result = {}
    for state, model, name in (("in0", NFET, "off_n"), ("in1", PFET, "off_p")):
        width, total, *_ = kinds[model]
        if not currents[name] > 0:
            raise SecondError(f"{name} = {currents[name]:g} A is no leakage")
        result[state] = currents[name] / width * total * vdd * 1e9
    return result


def run_alone(kinds, setting):
    folder = WORK / "leakage"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(alone_deck(kinds, setting))
    with (folder / "ngspice.log").open("w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "ngspice.log").read_text()
    if status != 0 or SENTINEL not in text.splitlines():
        raise SecondError(f"the devices alone did not finish (exit {status}), see {folder / 'ngspice.log'}")
    return hop_figures(text, ("off_n", "off_p", "off_n_bulk", "off_p_bulk", "off_n_unit", "off_p_unit"))


# static timer

def ladder(text):
    """The ladder's resistors and capacitors to ground between near and far, values in ohm and F."""
    resistors, capacitors, inside = [], [], False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            if fields[2:4] != ["near", "far"]:
                raise SecondError(f"the ladder's ports are {fields[2:]}, not near and far")
            inside = True
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0].lower() == "r":
            resistors.append((fields[1], fields[2], float(fields[3])))
        elif inside and fields[0][0].lower() == "c":
            if fields[2] != "0":
                raise SecondError(f"{fields[0]} is not a capacitor to ground")
            capacitors.append((fields[1], float(fields[3])))
        elif inside:
            raise SecondError(f"unexpected line in the ladder: {line.strip()}")
    if not resistors or not capacitors:
        raise SecondError("the ladder has no resistor or no capacitor")
    return resistors, capacitors


def spef(resistors, capacitors):
    """The three hops as parasitics: x0 to x1, x1 to x2, and x2 to the output port far."""
    lines = ['*SPEF "IEEE 1481-1998"', '*DESIGN "hop"', '*DATE ""', '*VENDOR ""', '*PROGRAM "tests/hop/second.py"',
             '*VERSION ""', '*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :",
             "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]
    total = sum(value for _node, value in capacitors) * 1e12
    inner = {}
    for name in [a for a, _b, _r in resistors] + [b for _a, b, _r in resistors] + [name for name, _c in capacitors]:
        if name not in ("near", "far") and name not in inner:
            inner[name] = len(inner) + 1
    grounded = {}
    for name, value in capacitors:
        grounded[name] = grounded.get(name, 0.0) + value
    for net, driver, load in (("n0", "x0:Y", "x1:A"), ("n1", "x1:Y", "x2:A"), ("far", "x2:Y", "far")):
        def node(name):
            return {"near": driver, "far": load}.get(name) or f"{net}:{inner[name]}"
        lines += [f"*D_NET {net} {total:.6g}", "*CONN", f"*I {driver} O",
                  "*P far O" if load == "far" else f"*I {load} I", "*CAP"]
        lines += [f"{k} {node(name)} {value * 1e12:.6g}" for k, (name, value) in enumerate(grounded.items(), 1)]
        lines.append("*RES")
        lines += [f"{k} {node(a)} {node(b)} {value:.6g}" for k, (a, b, value) in enumerate(resistors, 1)]
        lines += ["*END", ""]
    return "\n".join(lines)


VERILOG = f"""module hop (in, far);
  input in;
  output far;
  wire n0, n1;
  {CELL} x0 (.A(in), .Y(n0));
  {CELL} x1 (.A(n0), .Y(n1));
  {CELL} x2 (.A(n1), .Y(far));
endmodule
"""

# The middle copy's arc, from 50 % at x1/A to 50 % at the far end of its hop (x2/A): a rising x2/A is tplh.
TIMER = f"""read_liberty {{liberty}}
read_verilog hop.v
link_design hop
read_spef hop.spef
set_input_transition {INPUT_SLEW_NS} [get_ports in]
foreach edge {{rise fall}} {{
    set paths [find_timing_paths -from [get_ports in] -${{edge}}_through [get_pins x2/A] -to [get_ports far] -unconstrained -group_path_count 1]
    if {{[llength $paths] != 1}} {{
        puts "timer: no path with x2/A $edge"
        exit 1
    }}
    foreach point [get_property [lindex $paths 0] points] {{
        puts "arrival $edge [get_full_name [get_property $point pin]] [get_property $point arrival]"
    }}
}}
puts "{SENTINEL}"
"""

ARRIVAL = re.compile(r"^arrival (rise|fall) (\S+) (\S+)$")


def timer_delays(text):
    arrivals = {}
    for line in text.splitlines():
        match = ARRIVAL.match(line.strip())
        if match:
            arrivals[(match[1], match[2])] = float(match[3]) * 1e3
    result = {}
    for name, edge in (("tplh", "rise"), ("tphl", "fall")):
        for pin in ("x1/A", "x2/A"):
            if (edge, pin) not in arrivals:
                raise SecondError(f"the timer gave no arrival at {pin} on the path where x2/A is a {edge}")
        result[name] = arrivals[(edge, "x2/A")] - arrivals[(edge, "x1/A")]
    return result


def run_timer():
    timer = shutil.which("sta")
    if not timer:
        raise SecondError("missing tool sta")
    if not LADDER.exists():
        raise SecondError(f"{LADDER.relative_to(ROOT)} is missing")
    folder = WORK / "timer"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "hop.v").write_text(VERILOG)
    (folder / "hop.spef").write_text(spef(*ladder(LADDER.read_text())))
    (folder / "hop.tcl").write_text(TIMER.replace("{liberty}", str(LIBERTY)))
    with (folder / "sta.log").open("w") as log:
        status = subprocess.run([timer, "-no_init", "-exit", "hop.tcl"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    text = (folder / "sta.log").read_text()
    if status != 0 or SENTINEL not in text.splitlines():
        raise SecondError(f"the timer did not finish (exit {status}), see {folder / 'sta.log'}")
    if re.search(r"^(Error|Warning)", text, re.M):
        raise SecondError(f"the timer reported a warning or an error, see {folder / 'sta.log'}")
    return timer_delays(text)


def main():
    lines, failures = [], []

    def check(name, function, *args):
        try:
            result = function(*args)
            lines.extend(result)
        except (SecondError, OSError, KeyError, ValueError, liberty.FigureError) as error:
            failures.append(f"{name}: {error}")

    try:
        figures = hop_figures(RUN_LOG.read_text())
        setting = corner()
        netlist = NETLIST.read_text()
        vdd = setting["vdd"]
    except (SecondError, OSError, KeyError) as error:
        print(f"second: {error}", file=sys.stderr)
        return 1

    def energy_check():
        pin = liberty.parse_liberty(LIBERTY.read_text()).find("cell", CELL).find("pin", "A")
        receiver = float(pin.value("rise_capacitance"))
        junction, overlap, wires = drain_capacitance(netlist, vdd)
        drain = (junction + overlap + wires) * 1e12
        return [f"C_wire {WIRE_PF:.4f} pF, C_receiver {receiver:.4f} pF, C_drain {drain:.4f} pF "
                f"(junctions {junction * 1e12:.4f}, overlap {overlap * 1e12:.4f}, wiring {wires * 1e12:.4f})",
                *energy(figures["energy_rise_fj"], figures["energy_fall_fj"], receiver, drain, vdd)]

    def leakage_check():
        kinds = off_devices(netlist)
        currents = run_alone(kinds, setting)
        unit = [f"{model} {currents[f'off_{tag}_unit'] / (currents[f'off_{tag}'] / kinds[model][0]):.2f} times"
                for tag, model in (("n", NFET), ("p", PFET))]
        bulk = [f"{model} {currents[f'off_{tag}_bulk'] / currents[f'off_{tag}']:.1%}" for tag, model in (("n", NFET), ("p", PFET))]
        return [*leakage(figures, alone_leakage(kinds, currents, vdd)),
                f"off devices' current from drain into bulk: {', '.join(bulk)}",
                f"off devices of 1 um leak a micrometre: {', '.join(unit)} as much as at the cell's width"]

    def delay_check():
        return delays(figures, run_timer())

    check("energy", energy_check)
    check("leakage", leakage_check)
    check("delay", delay_check)
    for line in lines:
        print(f"{CELL} at {CORNER}, {line}")
    for failure in failures:
        print(f"second: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
