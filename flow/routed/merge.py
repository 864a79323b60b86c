import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

KIT_PREFIX = "sky130_fd_sc_hd__"
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}


class MergeError(Exception):
    pass


def components(text):
    section = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        raise MergeError("the DEF has no COMPONENTS section")
    return {fields[2] for fields in (entry.split() for entry in section[1].split(";")) if len(fields) > 2 and fields[0] == "-"}


def pins(text):
    """(net, layer) of every block pin."""
    section = re.search(r"^PINS \d+ ;(.*?)^END PINS", text, re.M | re.S)
    found = set()
    for entry in (section[1].split(";") if section else []):
        net = re.search(r"\+ NET (\S+)", entry)
        if net:
            found |= {(net[1], layer) for layer in re.findall(r"\+ LAYER (\S+)", entry)}
    return found


def merge(def_path, out_path, views, kit):
    text = def_path.read_text()
    design = re.search(r"^DESIGN (\S+) ;", text, re.M)
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    if not design or not units:
        raise MergeError(f"{def_path} names no DESIGN or units")
    design = design[1]
    if int(units[1]) != 1000:
        raise MergeError(f"{def_path} has {units[1]} units to the micron, not 1000")

    masters = components(text)
    lefs = [kit / "techlef/sky130_fd_sc_hd__nom.tlef", kit / "lef/sky130_fd_sc_hd.lef", views / "lef/envat_site.lef"]
    layouts = [kit / "gds/sky130_fd_sc_hd.gds"]
    for master in sorted(masters):
        if not master.startswith(KIT_PREFIX):
            lefs.append(views / f"lef/{master}.lef")
            layouts.append(views / f"gds/{master}.gds")
    for path in layouts + lefs:
        if not path.is_file():
            raise MergeError(f"missing input {path}")

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.map")
    config.lef_files = [str(path.resolve()) for path in lefs]
    config.read_lef_with_def = False
    config.dbu = 0.001

    layout = db.Layout()
    layout.read(str(def_path), options)
    top = layout.cell(design)
    if top is None:
        raise MergeError(f"the DEF gave no cell {design}")

    # cells drawn from LEF are emptied, and the GDS read next fills them by name
    for cell in layout.each_cell():
        if cell.name in masters:
            cell.clear()
    for path in layouts:
        layout.read(str(path))

    merged = db.Layout()
    merged.dbu = layout.dbu
    merged.create_cell(design).copy_tree(top)
    held = {cell.name: cell for cell in merged.each_cell()}
    empty = sorted(master for master in masters if master not in held or held[master].is_empty())
    if empty:
        raise MergeError(f"no GDS holds {', '.join(empty)}")

    # the map file labels each block pin on its metal
    target = merged.cell(design)
    labels = {(shape.text_string, (info.layer, info.datatype))
              for index, info in ((index, merged.get_info(index)) for index in merged.layer_indexes())
              for shape in target.shapes(index).each(db.Shapes.STexts)}
    for net, name in sorted(pins(text)):
        if name not in LABELS:
            raise MergeError(f"pin {net} is on {name}, which has no label layer")
        if (net, LABELS[name]) not in labels:
            raise MergeError(f"pin {net} has no label on {name}")
    merged.write(str(out_path))
    return design, len(masters)


def main():
    parser = argparse.ArgumentParser(description="GDS of a routed block from its DEF and the cells' GDS")
    parser.add_argument("def_path", type=Path)
    parser.add_argument("out_path", type=Path)
    parser.add_argument("--views", type=Path, default=Path("build"))
    arguments = parser.parse_args()
    try:
        if "PDK_ROOT" not in os.environ:
            raise MergeError("PDK_ROOT is not set")
        kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd"
        if not arguments.def_path.is_file():
            raise MergeError(f"missing input {arguments.def_path}")
        design, count = merge(arguments.def_path, arguments.out_path, arguments.views, kit)
    except MergeError as error:
        print(f"merge: {error}")
        return 1
    print(f"merge: {design} from {count} cells written to {arguments.out_path}")
    print("merge: done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
