#!/usr/bin/env python3
import os
import sys
from pathlib import Path

from figures import FigureError, at_point, numbers, parse_liberty

ROOT = Path(__file__).resolve().parents[2]
KIT_CELL = "sky130_fd_sc_hd__inv_8"
REPEATERS = ("rep_lvt_x8", "rep_hvt_x8", "rep_mix30_x8", "rep_svtup_x8", "rep_svtdn_x8")

# committed Liberty of each corner, and the kit's of the same name
CORNERS = (
    ("tt", "envat__tt_025C_1v80.lib", "sky130_fd_sc_hd__tt_025C_1v80.lib"),
    ("ss", "envat__ss_100C_1v60.lib", "sky130_fd_sc_hd__ss_100C_1v60.lib"),
)

TABLES = (
    ("timing", "cell_rise", "cell_rise (ps)", 1000.0),
    ("timing", "cell_fall", "cell_fall (ps)", 1000.0),
    ("timing", "rise_transition", "rise_transition (ps)", 1000.0),
    ("timing", "fall_transition", "fall_transition (ps)", 1000.0),
    ("internal_power", "rise_power", "rise_power (fJ)", 1000.0),
    ("internal_power", "fall_power", "fall_power (fJ)", 1000.0),
)


def one_group(groups, what):
    if len(groups) != 1:
        raise FigureError(f"{len(groups)} groups of {what}")
    return groups[0]


def figures(library, name, slew, load):
    cell = library.find("cell", name)
    pin_a = cell.find("pin", "A")
    pin_y = cell.find("pin", "Y")
    row = {
        "rise_capacitance (fF)": 1000.0 * float(pin_a.value("rise_capacitance")),
        "fall_capacitance (fF)": 1000.0 * float(pin_a.value("fall_capacitance")),
    }
    for group, table, label, scale in TABLES:
        holder = one_group([g for g in pin_y.groups if g.kind == group], f"{group} in {name}")
        row[label] = scale * at_point(holder.find(table), slew, load)
    states = {g.simple.get("when"): float(g.value("value")) for g in cell.groups if g.kind == "leakage_power"}
    for state in ("!A", "A"):
        if state not in states:
            raise FigureError(f"{name} has no leakage with {state}")
        row[f"leakage, {state} (pW)"] = 1000.0 * states[state]
    return row


def middle(library, name):
    """The middle point of a cell's delay tables."""
    pin_y = library.find("cell", name).find("pin", "Y")
    table = pin_y.find("timing").find("cell_rise")
    slews, loads = numbers(table.complex["index_1"][0]), numbers(table.complex["index_2"][0])
    return slews[len(slews) // 2], loads[len(loads) // 2]


def main():
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    for corner, ours, theirs in CORNERS:
        library = parse_liberty((ROOT / "lib" / ours).read_text())
        reference = parse_liberty((kit / theirs).read_text())
        slew, load = middle(library, REPEATERS[0])
        rows = [(name, figures(library, name, slew, load)) for name in REPEATERS]
        rows.append((KIT_CELL, figures(reference, KIT_CELL, slew, load)))
        labels = list(rows[0][1])
        print(f"\n{corner}, input slew {slew} ns, load {load} pF\n")
        print("| cell | " + " | ".join(labels) + " |")
        print("|---" * (len(labels) + 1) + "|")
        for name, row in rows:
            print(f"| {name} | " + " | ".join(f"{row[label]:.4g}" for label in labels) + " |")


if __name__ == "__main__":
    try:
        main()
    except (FigureError, OSError, KeyError) as error:
        print(f"kit_point: {error}", file=sys.stderr)
        sys.exit(1)
