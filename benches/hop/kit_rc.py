#!/usr/bin/env python3
import re
import sys
from pathlib import Path

KIT_PREFIX = "sky130_fd_sc_hd__"


class KitError(Exception):
    pass


def own_name(kit_cell):
    if not kit_cell.startswith(KIT_PREFIX) or len(kit_cell) == len(KIT_PREFIX):
        raise KitError(f"{kit_cell} is not a sky130_fd_sc_hd cell")
    return f"kit_{kit_cell[len(KIT_PREFIX):]}_rc"


def renamed(text, kit_cell, name):
    """The extracted netlist of kit_cell with its subcircuit renamed, refused unless it holds resistors."""
    heads = re.findall(r"^\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if heads != [kit_cell]:
        raise KitError(f"expected the one subcircuit {kit_cell}, found {', '.join(heads) or 'none'}")
    ends = re.findall(r"^\.ends\b\s*(\S*)", text, re.IGNORECASE | re.MULTILINE)
    if len(ends) != 1 or ends[0] not in ("", kit_cell):
        raise KitError(f"{kit_cell} has no single .ends of its own")

    # signoff extracts a kit cell with capacitance alone unless its configuration names the cell
    if not re.search(r"^R\S*\s+\S+\s+\S+\s+\S+", text, re.IGNORECASE | re.MULTILINE):
        raise KitError(f"{kit_cell} holds no resistor, so it was not extracted with resistance")

    text = re.sub(rf"^(\.subckt\s+){re.escape(kit_cell)}\b", rf"\g<1>{name}", text, flags=re.IGNORECASE | re.MULTILINE)
    text = re.sub(rf"^(\.ends\s+){re.escape(kit_cell)}\b", rf"\g<1>{name}", text, flags=re.IGNORECASE | re.MULTILINE)
    return f"* {name}: {kit_cell} extracted with resistance by signoff/extract.toml\n{text}"


def main(arguments):
    if len(arguments) < 3:
        print("usage: kit_rc.py EXTRACTED_DIR OUT_DIR KIT_CELL ...", file=sys.stderr)
        return 2
    extracted, out = Path(arguments[0]), Path(arguments[1])
    out.mkdir(parents=True, exist_ok=True)
    failed = 0
    for kit_cell in arguments[2:]:
        try:
            name = own_name(kit_cell)
            target = out / f"{name}.spice"
            target.unlink(missing_ok=True)
            source = extracted / f"{kit_cell}.spice"
            if not source.is_file():
                raise KitError(f"missing {source}")
            partial = target.with_suffix(".partial")
            partial.write_text(renamed(source.read_text(), kit_cell, name))
            partial.rename(target)
            print(f"wrote {target}")
        except KitError as error:
            print(f"kit_rc: {kit_cell}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
