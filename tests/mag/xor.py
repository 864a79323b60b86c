import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20), "met2": (69, 20)}
HERE = Path(__file__).resolve().parent
MAGIC_SECONDS = 600


class XorError(Exception):
    pass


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


def regions(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    if top is None:
        raise XorError(f"{cell}: {path} holds no cell {cell}")
    scale = db.ICplxTrans(layout.dbu / 0.001)
    found = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        found[name] = region.transformed(scale).merged()
    return found


def compare(cell, built, written):
    """The layers on which Magic's GDS of the .mag differs from gds21's, as messages."""
    expected = regions(built, cell)
    got = regions(written, cell)
    if all(region.is_empty() for region in expected.values()):
        return [f"{cell}: {built} has none of {', '.join(LAYERS)}, so nothing was compared"]
    messages = []
    for name in LAYERS:
        difference = expected[name] ^ got[name]
        if not difference.is_empty():
            box = difference.bbox()
            messages.append(
                f"{cell}: {name} differs over {difference.area() / 1e6:.4f} um2, within "
                f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) to ({box.right / 1000:.3f}, {box.top / 1000:.3f})"
            )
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
            for cell in present:
                written = out / f"{cell}.gds"
                if not written.is_file():
                    failures.append(f"{cell}: magic wrote no GDS")
                    continue
                failures += compare(cell, args.gds / f"{cell}.gds", written)
        except XorError as error:
            failures.append(str(error))

    for failure in failures:
        print(f"mag_xor: {failure}")
    if failures:
        return 1
    print(f"mag_xor: {len(cells)} cells, no difference on {', '.join(LAYERS)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
