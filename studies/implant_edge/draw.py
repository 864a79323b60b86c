import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent.parent
RULE_SOURCE = ROOT / "crates" / "tech" / "src" / "rule.rs"
LAYER_SOURCE = ROOT / "crates" / "tech" / "src" / "layer.rs"
KIT_GDS = Path("sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
KIT_CELL = "sky130_fd_sc_hd__inv_1"
KIT_BOUNDARIES = {(235, 4), (236, 0)}

LAYER_NAMES = ("Nwell", "Diff", "Tap", "Poly", "Licon", "Li1", "Nsdm", "Psdm", "Lvtn", "Hvtp", "AreaidSc")
RULE_NAMES = ("POLY_1A", "POLY_1B", "POLY_8", "LICON_1", "LICON_5C", "LICON_7", "LICON_11", "LI_5", "PSDM_5A",
              "DIFFTAP_8", "DIFFTAP_9", "LVTN_2", "LVTN_4B", "LVTN_9", "HVTP_2", "HVTP_3")

# lines of the template and the kit's cells, nm
PULLDOWN_BOTTOM = 385
PULLDOWN_TOP = 885
NWELL_BOTTOM = 1305
NWELL_PAST_SIDE = 190
PSDM_BOTTOM = 1355
BAND_BOTTOM = 1485
KIT_ROW_TOP = 2720
KIT_NWELL_TOP = 2910

# nsdm and psdm spacing (nsd.1, psd.1), which the tech crate does not carry
SELECT_SPACE = 380


class DrawError(Exception):
    pass


def read_rules(text):
    values = dict(re.findall(r"pub const (\w+): Nm = Nm\((\d+)\);", text))
    missing = [name for name in RULE_NAMES if name not in values]
    if missing:
        raise DrawError(f"rule.rs lacks {', '.join(missing)}")
    return {name: int(values[name]) for name in RULE_NAMES}


def read_layers(text):
    body = re.search(r"fn gds\(self\)[^{]*\{(.*?)\n    \}", text, re.S)
    if not body:
        raise DrawError("layer.rs has no gds() table")
    pairs = {name: (int(layer), int(purpose))
             for name, layer, purpose in re.findall(r"Layer::(\w+) => \((\d+), (\d+)\)", body[1])}
    missing = [name for name in LAYER_NAMES if name not in pairs]
    if missing:
        raise DrawError(f"layer.rs lacks the GDS pairs of {', '.join(missing)}")
    return {name: pairs[name] for name in LAYER_NAMES}


RULE = read_rules(RULE_SOURCE.read_text())
LAYER = read_layers(LAYER_SOURCE.read_text())

# test structures
GATE_WIDTH = 500
TAP_SIZE = RULE["LICON_1"] + 2 * RULE["LICON_7"]
TAP_TO_DEVICES = 1200
# diffusion from its end to the first gate: licon.5c, a contact and licon.11
LEAD = RULE["LICON_5C"] + RULE["LICON_1"] + RULE["LICON_11"]


@dataclass(frozen=True)
class Device:
    name: str
    pmos: bool
    length: int
    implant: str | None


DEVICES = {
    "nfet_01v8": Device("nfet_01v8", False, RULE["POLY_1A"], None),
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", False, RULE["POLY_1A"], "Lvtn"),
    "pfet_01v8_hvt": Device("pfet_01v8_hvt", True, RULE["POLY_1A"], "Hvtp"),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", True, RULE["POLY_1B"], "Lvtn"),
}


@dataclass
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def grown(self, by):
        return Box(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def distance(self, other):
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0)
        return (dx * dx + dy * dy) ** 0.5


def merge_close(boxes, space):
    boxes = list(boxes)
    merged = True
    while merged:
        merged = False
        for i in range(len(boxes)):
            for j in range(i + 1, len(boxes)):
                if boxes[i].distance(boxes[j]) < space:
                    boxes[i] = boxes[i].union(boxes.pop(j))
                    merged = True
                    break
            if merged:
                break
    return boxes


# strip items
END = ("end", RULE["LICON_5C"])


def contact(width=RULE["LICON_1"]):
    return ("contact", width)


def space(nm):
    return ("space", nm)


def gate(device):
    return ("gate", DEVICES[device])


def single(device):
    clear = RULE["LICON_11"]
    return [END, contact(), space(clear), gate(device), space(clear), contact(), END]


@dataclass
class Structure:
    name: str
    shapes: dict = field(default_factory=dict)
    gates: list = field(default_factory=list)
    diffusions: list = field(default_factory=list)
    nwell: Box | None = None
    side: int | None = None
    ntap_right: bool = False
    psdm: Box | None = None
    pair: tuple = ()

    def add(self, layer, box):
        self.shapes.setdefault(layer, []).append(box)

    def strip(self, x, y0, y1, items):
        """Diffusion from x along the items, each gate crossing it with its end caps. Returns the gates' boxes."""
        start = x
        placed = []
        pmos = set()
        for kind, value in items:
            if kind in ("end", "space"):
                x += value
            elif kind == "contact":
                self.add("Licon", Box(x, (y0 + y1 - RULE["LICON_1"]) // 2, x + value, (y0 + y1 + RULE["LICON_1"]) // 2))
                li_x0 = x - (RULE["LICON_1"] - value)
                self.add("Li1", Box(li_x0, (y0 + y1 - RULE["LICON_1"]) // 2 - RULE["LI_5"],
                                    li_x0 + RULE["LICON_1"], (y0 + y1 + RULE["LICON_1"]) // 2 + RULE["LI_5"]))
                x += value
            elif kind == "gate":
                box = Box(x, y0, x + value.length, y1)
                self.add("Poly", Box(box.x0, y0 - RULE["POLY_8"], box.x1, y1 + RULE["POLY_8"]))
                self.gates.append((value, box))
                placed.append(box)
                pmos.add(value.pmos)
                x += value.length
            else:
                raise DrawError(f"{self.name}: unknown strip item {kind}")
        if len(pmos) != 1:
            raise DrawError(f"{self.name}: a strip must hold gates of one polarity")
        self.add("Diff", Box(start, y0, x, y1))
        self.diffusions.append((pmos.pop(), Box(start, y0, x, y1)))
        return placed

    def finish(self):
        diffusions = [box for _, box in self.diffusions]
        left = min(box.x0 for box in diffusions)
        nmos = [box for pmos, box in self.diffusions if not pmos]
        pmos = [box for pmos, box in self.diffusions if pmos]

        # taps at the left, clear of every device
        taps = {}
        if nmos or self.side is not None:
            taps["p"] = Box(left - TAP_TO_DEVICES - TAP_SIZE, PULLDOWN_BOTTOM, left - TAP_TO_DEVICES,
                            PULLDOWN_BOTTOM + TAP_SIZE)
        if pmos:
            bottom = min(box.y0 for box in pmos)
            if self.ntap_right:
                right = max(box.x1 for box in pmos)
                taps["n"] = Box(right + TAP_TO_DEVICES, bottom, right + TAP_TO_DEVICES + TAP_SIZE, bottom + TAP_SIZE)
            else:
                taps["n"] = Box(left - TAP_TO_DEVICES - TAP_SIZE, bottom, left - TAP_TO_DEVICES, bottom + TAP_SIZE)
        for box in taps.values():
            self.add("Tap", box)
            inset = (TAP_SIZE - RULE["LICON_1"]) // 2
            licon = Box(box.x0 + inset, box.y0 + inset, box.x1 - inset, box.y1 - inset)
            self.add("Licon", licon)
            self.add("Li1", Box(licon.x0, licon.y0 - RULE["LI_5"], licon.x1, licon.y1 + RULE["LI_5"]))

        for layer, boxes, extra in (("Nsdm", nmos + [taps["n"]] if "n" in taps else nmos, None),
                                    ("Psdm", pmos + [taps["p"]] if "p" in taps else pmos, self.psdm)):
            grown = [box.grown(RULE["PSDM_5A"]) for box in boxes] + ([extra] if extra else [])
            for box in merge_close(grown, SELECT_SPACE):
                self.add(layer, box)
        if pmos:
            well = [box.grown(RULE["DIFFTAP_8"]) for box in pmos + [taps["n"]]]
            outline = well[0]
            for box in well[1:]:
                outline = outline.union(box)
            if self.nwell is not None:
                outline = outline.union(self.nwell)
            self.add("Nwell", outline)

        # threshold implants as rectangles round their gates, joined where closer than their spacing
        for layer, enclosure, spacing in (("Lvtn", RULE["LVTN_4B"], RULE["LVTN_2"]),
                                          ("Hvtp", RULE["HVTP_3"], RULE["HVTP_2"])):
            boxes = [box.grown(enclosure) for device, box in self.gates if device.implant == layer]
            for box in merge_close(boxes, spacing):
                self.add(layer, box)

        every = [box for layer, boxes in self.shapes.items() if layer != "Nwell" for box in boxes]
        area = every[0]
        for box in every[1:]:
            area = area.union(box)
        if self.side is not None:
            area = Box(area.x0, 0, self.side, KIT_ROW_TOP)
        self.add("AreaidSc", area)
        self.check()

    def check(self):
        nsdm = region(self.shapes.get("Nsdm", []))
        psdm = region(self.shapes.get("Psdm", []))
        if not (nsdm & psdm).is_empty():
            raise DrawError(f"{self.name}: nsdm overlaps psdm")
        for boxes in self.shapes.values():
            for box in boxes:
                if any(value % 5 for value in (box.x0, box.y0, box.x1, box.y1)):
                    raise DrawError(f"{self.name}: a shape lies off the 0.005 um grid")


def region(boxes):
    return db.Region([db.Box(b.x0, b.y0, b.x1, b.y1) for b in boxes])


def write(structure, path, kit_root=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(structure.name)
    for name, boxes in structure.shapes.items():
        index = layout.layer(*LAYER[name])
        for box in boxes:
            cell.shapes(index).insert(db.Box(box.x0, box.y0, box.x1, box.y1))

    # the kit cell abuts the structure's side, flattened so every deck sees one cell
    if structure.side is not None:
        kit = db.Layout()
        kit.read(str(Path(kit_root) / KIT_GDS))
        if not kit.has_cell(KIT_CELL):
            raise DrawError(f"the kit's GDS has no {KIT_CELL}")
        copy = layout.create_cell(KIT_CELL)
        copy.copy_tree(kit.cell(KIT_CELL))
        cell.insert(db.CellInstArray(copy.cell_index(), db.Trans(structure.side, 0)))
        cell.flatten(True)

        # Magic takes prBoundary and areaid.sc for the cell's boundary and warns of a second one, so the kit
        # cell's prBoundary goes and the two areaid.sc rectangles become one
        for index in layout.layer_indexes():
            pair = (layout.get_info(index).layer, layout.get_info(index).datatype)
            if pair in KIT_BOUNDARIES:
                cell.shapes(index).clear()
            elif pair == LAYER["AreaidSc"]:
                merged = db.Region(cell.shapes(index)).merged()
                if merged.count() != 1:
                    raise DrawError(f"{structure.name}: areaid.sc does not meet the kit cell's in one rectangle")
                cell.shapes(index).clear()
                cell.shapes(index).insert(merged)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


# structures

def nmos_row():
    return PULLDOWN_BOTTOM, PULLDOWN_BOTTOM + GATE_WIDTH


def pmos_row(bottom=BAND_BOTTOM):
    return bottom, bottom + GATE_WIDTH


def row_of(device):
    return pmos_row() if DEVICES[device].pmos else nmos_row()


def split(rest):
    near = rest // 2 - (rest // 2) % 5
    return near, rest - near


def same_flavour(name, device, gap, narrow=False):
    """Two gates of one device across one contact, which is narrowed or else moved off centre below 0.28 um."""
    s = Structure(name)
    clear = RULE["LICON_11"]
    width = RULE["LICON_1"] - 5 if narrow else RULE["LICON_1"]
    near, far = split(gap - width)
    s.pair = tuple(s.strip(0, *row_of(device), [END, contact(), space(clear), gate(device), space(near),
                                                contact(width), space(far), gate(device), space(clear), contact(),
                                                END]))
    s.finish()
    return s


def one_strip(name, left, right, gap):
    """Two devices of one polarity on one diffusion with a contact between them."""
    s = Structure(name)
    clear = RULE["LICON_11"]
    near, far = split(gap - RULE["LICON_1"])
    s.pair = tuple(s.strip(0, *row_of(left), [END, contact(), space(clear), gate(left), space(near), contact(),
                                              space(far), gate(right), space(clear), contact(), END]))
    s.finish()
    return s


def one_diffusion_two_contacts(name, left, right, gap):
    """Each gate with its own contact at licon.11, both contacts on one diffusion."""
    s = Structure(name)
    clear = RULE["LICON_11"]
    between = gap - 2 * (clear + RULE["LICON_1"])
    s.pair = tuple(s.strip(0, *row_of(left), [END, contact(), space(clear), gate(left), space(clear), contact(),
                                              space(between), contact(), space(clear), gate(right), space(clear),
                                              contact(), END]))
    s.finish()
    return s


def two_diffusions(name, left, right, gap, row=None):
    """Each gate on a diffusion of its own that ends as the generator ends a strip, licon.5c past its contact."""
    s = Structure(name)
    (first,) = s.strip(0, *(row or row_of(left)), single(left))
    (second,) = s.strip(first.x1 + gap - LEAD, *(row or row_of(right)), single(right))
    s.pair = (first, second)
    return s


def band_two_diffusions(name, left, right, gap):
    s = two_diffusions(name, left, right, gap)
    s.finish()
    return s


def across_well_edge(name, left, right, gap):
    """An nfet left of a pfet at the same height, the n-well edge between their diffusions at difftap.8 from
    the pfet's."""
    s = two_diffusions(name, left, right, gap, row=pmos_row())
    p_diff = s.diffusions[-1][1]
    s.nwell = Box(p_diff.x0 - RULE["DIFFTAP_8"], p_diff.y0, p_diff.x1, p_diff.y1)
    s.ntap_right = True
    s.finish()
    return s


def stacked(name, lower, upper, dy, dx=None):
    """A pull-down gate under a pull-up gate dy higher. dx is the gap in x from the lower gate's right edge to
    the upper gate's left edge, or None for the upper gate straight above. The n-well starts on the template's
    line, or lower where the pull-up comes closer to it than difftap.8."""
    s = Structure(name)
    (bottom,) = s.strip(0, *nmos_row(), single(lower))
    gate_x = bottom.x0 if dx is None else bottom.x1 + dx
    (top,) = s.strip(gate_x - LEAD, *pmos_row(PULLDOWN_TOP + dy), single(upper))
    bottom_line = min(NWELL_BOTTOM, top.y0 - RULE["DIFFTAP_8"])
    s.nwell = Box(top.x0, bottom_line, top.x1, bottom_line)
    s.pair = (bottom, top)
    s.finish()
    return s


def beside_kit_cell(name, device, to_side):
    """A band gate to_side from the structure's right side, where the kit cell abuts. The n-well and psdm
    reach the side on the kit cell's lines, as the template draws them."""
    s = Structure(name)
    (placed,) = s.strip(0, *pmos_row(), single(device))
    s.side = placed.x1 + to_side
    s.nwell = Box(placed.x0, NWELL_BOTTOM, s.side + NWELL_PAST_SIDE, KIT_NWELL_TOP)
    s.psdm = Box(placed.x0, PSDM_BOTTOM, s.side, KIT_NWELL_TOP)
    s.pair = (placed, Box(s.side, placed.y0, s.side, placed.y1))
    s.finish()
    return s


def gaps(structure):
    """Gaps in x and y between the pair's facing edges, nm; negative where they overlap in that axis."""
    a, b = structure.pair
    return max(b.x0 - a.x1, a.x0 - b.x1), max(b.y0 - a.y1, a.y0 - b.y1)
