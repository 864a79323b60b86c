import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

# Every layer that either GDS holds is compared exactly, shapes and labels. Magic grows implants and
# npc from the devices and contacts and adds the .mag's mask hints, and cuts one contact from each
# contact tile, so the views match on these layers only while the writer keeps both.
NAMES = {
    (64, 20): "nwell",
    (64, 44): "pwell",
    (64, 16): "nwell.pin",
    (64, 5): "nwell.label",
    (64, 59): "pwell.label",
    (122, 16): "pwell.pin",
    (65, 20): "diff",
    (65, 44): "tap",
    (66, 20): "poly",
    (66, 44): "licon",
    (67, 20): "li1",
    (67, 44): "mcon",
    (67, 16): "li1.pin",
    (67, 5): "li1.label",
    (68, 20): "met1",
    (68, 44): "via",
    (68, 16): "met1.pin",
    (68, 5): "met1.label",
    (69, 20): "met2",
    (69, 16): "met2.pin",
    (69, 5): "met2.label",
    (93, 44): "nsdm",
    (94, 20): "psdm",
    (125, 44): "lvtn",
    (78, 44): "hvtp",
    (95, 20): "npc",
    (81, 4): "areaid.sc",
    (235, 4): "prBoundary",
}
HERE = Path(__file__).resolve().parent
MAGIC_SECONDS = 600
SHOWN_LABELS = 3


class XorError(Exception):
    pass


def name(layer):
    return NAMES.get(layer, "layer %d/%d" % layer)


def magic_gds(mags, out):
    """GDS of each .mag, as Magic writes it for sky130A, into `out`."""
    rc = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rc.is_file():
        raise XorError(f"no magicrc at {rc}; PDK_ROOT must name the folder holding sky130A")
    env = dict(os.environ, MAG_CELLS="\n".join(str(mag.with_suffix("")) for mag in mags), MAG_OUT=str(out))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(HERE / "write_gds.tcl")]
    try:
        result = subprocess.run(command, env=env, cwd=out, capture_output=True, text=True, timeout=MAGIC_SECONDS)
    except FileNotFoundError:
        raise XorError("missing tool magic")
    except subprocess.TimeoutExpired:
        raise XorError(f"magic did not finish in {MAGIC_SECONDS} s")
    log = result.stdout + result.stderr
    (out / "magic.log").write_text(log)
    problems = [line for line in log.splitlines() if line.startswith("mag_xor: ") and line != "mag_xor: done"]
    if result.returncode != 0 or "mag_xor: done" not in log.splitlines() or problems:
        raise XorError("magic failed (exit %d):\n%s" % (result.returncode, "\n".join(problems) or log[-2000:]))


def view(path, cell):
    """The merged shapes of each layer in nm, and the labels as (layer, text, x, y) in nm."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise XorError(f"{cell}: cannot read {path}: {error}")
    top = layout.cell(cell)
    if top is None:
        raise XorError(f"{cell}: {path} holds no cell {cell}")

    scale = db.ICplxTrans(layout.dbu / 0.001)
    shapes = {}
    labels = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = (info.layer, info.datatype)
        region = db.Region(top.begin_shapes_rec(index)).transformed(scale).merged()
        if not region.is_empty():
            shapes[layer] = region
        texts = db.Texts(top.begin_shapes_rec(index)).transformed(scale)
        labels |= {(layer, text.string, text.x, text.y) for text in texts.each()}
    return shapes, labels


def compare(cell, built, written):
    """The layers on which Magic's GDS of the .mag differs from gds21's, as messages."""
    expected, expected_labels = view(built, cell)
    got, got_labels = view(written, cell)
    if not expected:
        return [f"{cell}: {built} holds no shape, so nothing was compared"]

    messages = []
    for layer in sorted(expected.keys() | got.keys()):
        drawn = expected.get(layer, db.Region())
        written = got.get(layer, db.Region())
        difference = drawn ^ written
        if not difference.is_empty():
            box = difference.bbox()
            messages.append(
                f"{cell}: {name(layer)} differs over {difference.area() / 1e6:.4f} um2 "
                f"({(drawn - written).area() / 1e6:.4f} only in gds21's GDS), within "
                f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) to ({box.right / 1000:.3f}, {box.top / 1000:.3f})"
            )

    # labels
    for layer in sorted({label[0] for label in expected_labels ^ got_labels}):
        sides = (("gds21's", expected_labels - got_labels), ("Magic's", got_labels - expected_labels))
        found = []
        for side, labels in sides:
            texts = sorted(f"{text} at ({x / 1000:.3f}, {y / 1000:.3f})" for on, text, x, y in labels if on == layer)
            if texts:
                shown = ", ".join(texts[:SHOWN_LABELS]) + (" and more" if len(texts) > SHOWN_LABELS else "")
                found.append(f"only in {side} GDS {shown}")
        messages.append(f"{cell}: {name(layer)} differs: {'; '.join(found)}")
    return messages


def main():
    parser = argparse.ArgumentParser(description="XOR of gds21's GDS with the GDS that Magic writes from each .mag")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    parser.add_argument("--mag", type=Path, default=Path("build/mag"))
    parser.add_argument("cells", nargs="*", help="default: every cell with a GDS or a .mag")
    args = parser.parse_args()

    views = ((args.gds, ".gds"), (args.mag, ".mag"))
    cells = args.cells or sorted({path.stem for folder, suffix in views for path in folder.glob(f"*{suffix}")})
    if not cells:
        print(f"mag_xor: no cell in {args.gds} or {args.mag}")
        return 1

    failures = []
    present = []
    for cell in cells:
        missing = [folder / f"{cell}{suffix}" for folder, suffix in views if not (folder / f"{cell}{suffix}").is_file()]
        failures += [f"{cell}: missing {path}" for path in missing]
        if not missing:
            present.append(cell)

    with tempfile.TemporaryDirectory(prefix="mag_xor.") as scratch:
        out = Path(scratch)
        try:
            if present:
                magic_gds([(args.mag / f"{cell}.mag").resolve() for cell in present], out)
        except XorError as error:
            failures.append(str(error))
            present = []
        for cell in present:
            written = out / f"{cell}.gds"
            if not written.is_file():
                failures.append(f"{cell}: magic wrote no GDS")
                continue
            try:
                failures += compare(cell, args.gds / f"{cell}.gds", written)
            except XorError as error:
                failures.append(str(error))

    for failure in failures:
        print(f"mag_xor: {failure}")
    if failures:
        return 1
    print(f"mag_xor: {len(cells)} cells, no difference on any layer or label")
    return 0


if __name__ == "__main__":
    sys.exit(main())
