# Nulling stage layout

import math
import os
import subprocess
import sys

KIT = os.path.expandvars("$PDK_ROOT/ihp-sg13g2")
STDCELLS = f"{KIT}/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
OUT = "build/gds/null_stage.gds"
CACHE = "build/gds/pcells"

ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
NWELL, TGO, POLYRES = (31, 0), (44, 0), (128, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL = 25
PIN = 2

GRID = 0.005
PITCH = 0.5         # M4 slots and M5 spines
HALF_VIA = 0.095


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# PCell generation, run by KLayout's Python one cell at a time
def generate_pcell(name, params, path):
    sys.path.insert(0, f"{KIT}/libs.tech/klayout/python")
    sys.path.insert(0, f"{KIT}/libs.tech/klayout/python/pycell4klayout-api/source/python")
    import pya
    import sg13g2_pycell_lib  # noqa: F401 (registers the SG13_dev library)

    layout = pya.Layout()
    layout.dbu = 0.001
    library = pya.Library.library_by_name("SG13_dev")
    declaration = library.layout().pcell_declaration(name)
    values = {p.name: p.default for p in declaration.get_parameters()}
    for key, value in params.items():
        values[key] = int(value) if key == "NumberOfSegments" else value
    top = layout.create_cell(os.path.basename(path)[:-4])
    variant = layout.add_pcell_variant(library, declaration.id(), values)
    top.insert(pya.CellInstArray(variant, pya.Trans()))
    layout.flatten(top, -1, True)
    layout.write(path)


if len(sys.argv) > 1 and sys.argv[1] == "--pcell":
    generate_pcell(sys.argv[2], dict(a.split("=", 1) for a in sys.argv[4:]), sys.argv[3])
    sys.exit(0)

import gdstk  # noqa: E402

top = gdstk.Cell("null_stage")
pcells = {}


def pcell(name, **params):
    key = name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
    key = key.replace(".", "p").replace("=", "")
    if key in pcells:
        return pcells[key]
    path = f"{CACHE}/{key}.gds"
    if not os.path.exists(path):
        os.makedirs(CACHE, exist_ok=True)
        print(f"generating {key}", flush=True)
        command = [os.environ.get("PYTHON_EXE", "python3"), __file__, "--pcell", name, path]
        subprocess.run(command + [f"{k}={v}" for k, v in params.items()], check=True,
                       stdout=subprocess.DEVNULL)
    cell = [c for c in gdstk.read_gds(path).cells if c.name == key][0]
    pcells[key] = cell
    return cell


# Drawing with net bookkeeping
shapes = []         # (layer, net, x0, y0, x1, y1)


def box(layer, x0, y0, x1, y1, net=None):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    shapes.append((layer, net, x0, y0, x1, y1))


def via(level, x, y, net=None):
    box(VIA[level], x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA, net)


def stack(low, high, x, y, net=None):
    """Vias from metal low to metal high at one point, with minimum-area pads between."""
    for level in range(low, high):
        via(level, x, y, net)
    for level in range(low + 1, high):
        box(METAL[level], x - 0.1, y - 0.36, x + 0.1, y + 0.36, net)


# Devices
class Mos:
    """A kit MOS PCell with one net per strip and per finger, wired from a short table entry."""

    def __init__(self, name, kind, w, l, ng, strips, gates, down=(), bottom=None, gate_side="right", split=False,
                 bottom_at=None):
        self.name, self.kind, self.w, self.l, self.ng = name, kind, w, l, ng
        self.strips, self.gates = strips.split(), gates.split()
        if len(self.gates) == 1:
            self.gates *= ng
        assert len(self.strips) == ng + 1 and len(self.gates) == ng, name
        self.down, self.bottom, self.gate_side = set(down.split()) if down else set(), bottom, gate_side
        self.split, self.bottom_at = split, bottom_at
        self.cell = pcell({"n": "nmos", "p": "pmos", "hn": "nmosHV", "hp": "pmosHV"}[kind],
                          w=f"{w}u", l=f"{l}u", ng=ng)
        self.read_geometry()

    def read_geometry(self):
        metal = sorted((p.bounding_box() for p in self.cell.polygons if (p.layer, p.datatype) == METAL[1]),
                       key=lambda b: b[0][0])
        strips = []
        for (x0, y0), (x1, y1) in metal:
            if not strips or abs(strips[-1][0] - (x0 + x1) / 2) > 0.01:
                strips.append(((x0 + x1) / 2, y0, y1))
        self.strip_x = [s[0] for s in strips]
        self.strip_top = max(s[2] for s in strips)
        poly = sorted({tuple(map(tuple, p.bounding_box())) for p in self.cell.polygons
                       if (p.layer, p.datatype) == GATPOLY}, key=lambda b: b[0][0])
        self.gate_x = [((b[0][0] + b[1][0]) / 2, b[1][0] - b[0][0]) for b in poly]
        self.poly_top = max(b[1][1] for b in poly)
        self.poly_bottom = min(b[0][1] for b in poly)
        active = [p.bounding_box() for p in self.cell.polygons if (p.layer, p.datatype) == ACTIV]
        self.width = max(b[1][0] for b in active)
        self.height = max(b[1][1] for b in active)
        self.finger = self.w / self.ng
        assert len(self.strip_x) == self.ng + 1 and len(self.gate_x) == self.ng, self.name

    def draw(self, x, y, row):
        """Place at (x, y), the lower left of the active area, and return the accesses."""
        top.add(gdstk.Reference(self.cell, (x, y)))
        accesses = []
        mixed = self.bottom is not None

        # Gate bars, with the fingers of the other net stopping at the PCell's end
        if self.split:
            for finger, net in enumerate(self.gates):
                accesses.append(self.gate_bar(x, y, net, "top", False, [finger]))
        for net in dict.fromkeys(n for n in self.gates if n != self.bottom and not self.split):
            accesses.append(self.gate_bar(x, y, net, "top", mixed))
        if mixed:
            accesses.append(self.gate_bar(x, y, self.bottom, "bottom", mixed))

        # Strips: power strips run to the row tap, the others get a via stack
        for sx, net in zip(self.strip_x, self.strips):
            sx += x
            if net == row.tap_net and not mixed:
                box(METAL[1], sx - 0.08, y, sx + 0.08, row.tap_top, net)
                continue
            if net.startswith("_"):
                if 0.16 * self.finger < 0.09:
                    box(METAL[1], sx - 0.08, y - 0.3, sx + 0.08, y + self.height, net)
                continue
            ya = y + max(min(self.finger, self.height) / 2, 0.15)
            box(METAL[1], sx - 0.105, ya - 0.3, sx + 0.105, ya + 0.145, net)
            stack(1, 3, sx, ya, net)
            accesses.append((net, sx, ya, "down" if net in self.down else "up"))
        return accesses

    def gate_bar(self, x, y, net, side, mixed, only=None):
        fingers = [(gx + x, gl) for k, ((gx, gl), n) in enumerate(zip(self.gate_x, self.gates))
                   if n == net and (only is None or k in only)]
        left = min(gx - gl / 2 for gx, gl in fingers) - 0.085
        right = max(gx + gl / 2 for gx, gl in fingers) + 0.085
        if side == "top":
            end = y + self.poly_top
            base = max(end + (0.18 if mixed else 0), y + self.strip_top + 0.16, y + self.height + 0.07)
            bar = (base, base + 0.3)
        else:
            end = y + self.poly_bottom
            base = min(end - (0.18 if mixed else 0), y - 0.16, y - 0.07)
            bar = (base - 0.3, base)
        for gx, gl in fingers:
            if side == "top" and base > end:
                box(GATPOLY, gx - gl / 2, end, gx + gl / 2, base, net)
            if side == "bottom" and base < end:
                box(GATPOLY, gx - gl / 2, base, gx + gl / 2, end, net)
        box(GATPOLY, left, bar[0], right, bar[1], net)
        for gx, gl in fingers:
            box(CONT, gx - 0.08, bar[0] + 0.07, gx + 0.08, bar[0] + 0.23, net)
        on_right = (self.gate_side == "right") == (side == "top")
        if only is not None:
            on_right = only[0] >= self.ng / 2
        reach = x + (self.strip_x[-1] + 0.6 if on_right else self.strip_x[0] - 0.6)
        if side == "bottom" and self.bottom_at is not None:
            reach = x + self.gate_x[self.bottom_at][0]
        ym = (bar[0] + bar[1]) / 2
        box(METAL[1], min(left, reach - 0.145), ym - 0.11, max(right, reach + 0.145), ym + 0.11, net)
        stack(1, 3, reach, ym, net)
        return (net, reach, ym, "up" if side == "top" else "down")


class Std:
    """A kit standard cell with its pins as (name, net, direction)."""

    height = 3.78

    def __init__(self, name, master, pins):
        self.name, self.master = name, master
        self.pins = [p.split(":") for p in pins.split()]

    def draw(self, x, y, row):
        cell = standard[self.master]
        top.add(gdstk.Reference(cell, (x, y)))
        accesses = []
        for pin, net, direction in self.pins:
            (x0, y0), (x1, y1) = pin_boxes[self.master][pin]
            px, py = snap(x + (x0 + x1) / 2), snap(y + (y0 + y1) / 2)
            if y1 - y0 > 0.9:
                py = snap(y + (y1 - 0.3 if direction == "up" else y0 + 0.3))
            stack(1, 3, px, py, net)
            accesses.append((net, px, py, direction))
        return accesses


# Standard cells and their pin shapes
standard, pin_boxes = {}, {}
for cell in gdstk.read_gds(STDCELLS).cells:
    if cell.name in ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_and2_1"):
        standard[cell.name] = cell
        pins = [p for p in cell.polygons if (p.layer, p.datatype) == (8, 2)]
        pin_boxes[cell.name] = {}
        for label in cell.labels:
            if label.text in ("VDD", "VSS"):
                continue
            inside = [p.bounding_box() for p in pins if p.contain(label.origin)]
            pin_boxes[cell.name][label.text] = tuple(map(tuple, inside[0]))


class Row:
    """Devices side by side on one baseline, with their tap, well and M4 slots above and below."""

    def __init__(self, name, kind, x, y, items, tap_net=None, gap=1.2, centre=False, region="centre", share=None,
                 axis=None):
        self.name, self.kind, self.x, self.y, self.items = name, kind, x, y, items
        self.tap_net, self.gap, self.centre, self.region, self.share = tap_net, gap, centre, region, share
        self.axis = axis

    def widths(self):
        return [item if isinstance(item, (int, float)) else item.width for item in self.items]

    def draw(self):
        y = self.y
        if self.kind == "channel":
            self.accesses, self.x0, self.x1 = [], self.x, self.x
            self.top_base = self.bottom_base = self.tap_top = y
            return
        total = sum(w for w in self.widths()) + self.gap * (len(self.items) - 1)
        x = self.x - total / 2 if self.centre else self.x
        if self.axis:
            name, strip = self.axis
            offset = 0
            for item, width in zip(self.items, self.widths()):
                if getattr(item, "name", None) == name:
                    x = self.x - offset - item.strip_x[strip]
                    break
                offset += width + self.gap
        mixed = [i for i in self.items if isinstance(i, Mos) and i.bottom]
        low = min([-0.55] + [i.poly_bottom - 0.18 - 0.3 - 0.35 for i in mixed])
        self.tap_top = snap(y + low)
        self.accesses, placed = [], []
        for item in self.items:
            if isinstance(item, (int, float)):
                x += item + self.gap
                continue
            self.accesses += item.draw(x, y, self)
            placed.append((x, item))
            x += item.width + self.gap
        self.x0, self.x1 = snap(placed[0][0]), snap(placed[-1][0] + placed[-1][1].width)
        heights = [i.height for _, i in placed]
        if self.kind == "std":
            self.draw_std_power()
        elif self.tap_net:
            self.draw_tap()
        self.top_base = snap(max([y + max(heights) + 0.5] + [a[2] + 0.5 for a in self.accesses if a[3] == "up"]))
        self.bottom_base = snap(min([self.tap_top - 1.0, y - 0.5] + [a[2] - 0.5 for a in self.accesses if a[3] == "down"]))
        if self.kind in ("p", "hp", "hn"):
            self.draw_wells(placed)

    def draw_tap(self):
        x0, x1, t = self.x0 - 1.2, self.x1 + 1.2, self.tap_top
        box(ACTIV, x0, t - 0.46, x1, t, self.tap_net)
        box(METAL[1], x0, t - 0.46, x1, t, self.tap_net)
        if self.kind in ("n", "hn"):
            box(PSD, x0 - 0.03, t - 0.49, x1 + 0.03, t + 0.03)
        count = int((x1 - x0 - 0.3) / 0.5)
        for k in range(count):
            cx = x0 + 0.15 + 0.08 + k * 0.5
            box(CONT, cx - 0.08, t - 0.31, cx + 0.08, t - 0.15, self.tap_net)
        for ax in (x0 + 0.3, x1 - 0.3):
            stack(1, 3, ax, t - 0.23, self.tap_net)
            self.accesses.append((self.tap_net, snap(ax), snap(t - 0.23), "down"))
        self.tap_x = (x0, x1)

    def draw_std_power(self):
        y = self.y
        for net, ry, side, ax in (("VSS", y, "down", self.x0 - 0.8), ("VDD", y + 3.78, "up", self.x1 + 0.8)):
            box(METAL[1], min(ax - 0.3, self.x0), ry - 0.22, max(ax + 0.3, self.x1), ry + 0.22, net)
            stack(1, 3, ax, ry, net)
            self.accesses.append((net, snap(ax), snap(ry), side))
        self.tap_top = y - 0.22

    def draw_wells(self, placed):
        margin = 0.62 if self.kind.startswith("h") else 0.31
        x0, x1 = self.x0 - margin, self.x1 + margin
        if self.tap_net:
            x0, x1 = self.tap_x[0] - margin, self.tap_x[1] + margin
        y0 = (self.tap_top - 0.46 - margin) if self.tap_net else self.y - margin
        y1 = self.y + max(i.height for _, i in placed) + margin
        for x, item in placed:
            for p in item.cell.polygons:
                if (p.layer, p.datatype) in (NWELL, TGO):
                    (a, b), (c, d) = p.bounding_box()
                    y0, y1 = min(y0, self.y + b), max(y1, self.y + d)
        if self.kind in ("p", "hp"):
            box(NWELL, x0, y0, x1, y1)
        if self.kind in ("hp", "hn"):
            box(TGO, x0, y0, x1, y1)


class Cap:
    """A cap_cmim PCell, its top plate brought out on TopMetal1 to an M5 landing beside it."""

    def __init__(self, name, w, l, x, y, top_net, bottom_net, top_at, bottom_at, regions=("centre", "centre")):
        self.name, self.w, self.l, self.x, self.y, self.regions = name, w, l, x, y, regions
        self.top_net, self.bottom_net, self.top_at, self.bottom_at = top_net, bottom_net, top_at, bottom_at
        self.cell = pcell("cmim", w=f"{w}u", l=f"{l}u")

    def draw(self):
        x, y, w, l = self.x, self.y, self.w, self.l
        top.add(gdstk.Reference(self.cell, (x, y)))
        self.bbox = (x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6)
        shapes.append((METAL[5], self.bottom_net, *self.bbox))
        side, along = self.top_at
        if side in ("below", "above"):
            tx, ty = along, (y - 1.5 if side == "below" else y + l + 1.5)
            inner = y + 1.5 if side == "below" else y + l - 1.5
            outer = ty - 0.82 if side == "below" else ty + 0.82
            box(METAL[6], tx - 0.82, outer, tx + 0.82, inner, self.top_net)
        else:
            tx, ty = (x - 1.5 if side == "left" else x + w + 1.5), along
            inner = x + 1.5 if side == "left" else x + w - 1.5
            outer = tx - 0.82 if side == "left" else tx + 0.82
            box(METAL[6], outer, ty - 0.82, inner, ty + 0.82, self.top_net)
        box(VIA[5], tx - 0.21, ty - 0.21, tx + 0.21, ty + 0.21, self.top_net)
        box(METAL[5], tx - 0.35, ty - 0.35, tx + 0.35, ty + 0.35, self.top_net)
        bx, by = self.bottom_at
        if by is None:
            by = y - 0.3
        self.anchors = [(self.top_net, snap(tx), snap(ty)), (self.bottom_net, bx, by)]


class CapArray(Cap):
    """Equal cap_cmim units in two columns, their top plates joined on TopMetal1 down the gap between columns.

    A single MIM must stay under 5625 um2 (MIM.g), so a larger capacitor is drawn as parallel units.
    """

    def __init__(self, name, w, l, count, x, y, top_net, bottom_net, bottom_at, regions=("centre", "centre")):
        super().__init__(name, w, l, x, y, top_net, bottom_net, None, bottom_at, regions)
        assert count % 2 == 0, name
        self.count, self.gap = count, 4.6

    def draw(self):
        w, l, gap = self.w, self.l, self.gap
        x, y = self.x, self.y
        levels = self.count // 2
        middle = x + w + gap / 2
        for k in range(self.count):
            column, row = k % 2, k // 2
            ux, uy = x + column * (w + gap), y + row * (l + 1.2)
            top.add(gdstk.Reference(self.cell, (ux, uy)))
            inner = ux + w - 1.5 if column == 0 else ux + 1.5
            box(METAL[6], min(inner, middle), uy + l / 2 - 0.82, max(inner, middle), uy + l / 2 + 0.82, self.top_net)
            if column == 0:
                box(METAL[5], ux + w, uy + l / 2 - 3, ux + w + gap, uy + l / 2 + 3, self.bottom_net)
        self.bbox = (x - 0.6, y - 0.6, x + 2 * w + gap + 0.6, y + levels * l + (levels - 1) * 1.2 + 0.6)
        shapes.append((METAL[5], self.bottom_net, *self.bbox))
        land = y - 1.5
        box(METAL[6], middle - 0.82, land - 0.82, middle + 0.82, y + (levels - 1) * (l + 1.2) + l / 2 + 0.82, self.top_net)
        box(VIA[5], middle - 0.21, land - 0.21, middle + 0.21, land + 0.21, self.top_net)
        box(METAL[5], middle - 0.35, land - 0.35, middle + 0.35, land + 0.35, self.top_net)
        bx, by = self.bottom_at
        self.anchors = [(self.top_net, snap(middle), snap(land)), (self.bottom_net, bx, y - 0.3 if by is None else by)]


class Resistor:
    """An rhigh PCell turned on its side, with its two ends on the left."""

    def __init__(self, name, w, l, segments, nets):
        self.name, self.w, self.l, self.segments, self.nets = name, w, l, segments, nets.split()
        assert segments % 2 == 0, "an even number of segments keeps both ends on one side"
        self.cell = pcell("rhigh", w=f"{w}u", l=f"{l / segments:g}u", NumberOfSegments=segments)
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.width, self.height = y1 - y0, x1 - x0

    def draw(self, x, y, row):
        # Turn it a quarter turn clockwise, so the segments lie along the row and both ends sit at its left
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        top.add(gdstk.Reference(self.cell, (x - y0, y + x1), rotation=-math.pi / 2))
        ends = [p.bounding_box() for p in self.cell.polygons if (p.layer, p.datatype) == (8, 2)]
        ends = [e for e in ends if e[0][1] < 0]
        accesses = []
        ends = sorted(ends, key=lambda e: e[0][0])
        for net, ((a, b), (c, d)) in zip(self.nets, (ends[0], ends[-1])):
            cx, cy = x - y0 + (b + d) / 2, y + x1 - (a + c) / 2
            box(METAL[1], cx - 0.25, cy - 0.25, cx + 0.25, cy + 0.25, net)
            stack(1, 3, cx, cy, net)
            accesses.append((net, snap(cx), snap(cy), "up" if net == self.nets[0] else "down"))
        return accesses


def pattern(*nets, count):
    return " ".join(nets[k % len(nets)] for k in range(count))


def pair_drains(order):
    """Strips of a finger pair array: tails on the even strips, each pair's drain between them."""
    strips = ["tailp"]
    for device in order:
        strips += ["pa" if device == "A" else "pb", "tailp"]
    return " ".join(strips)


# Device table: name, kind, total width, length, fingers, the net of each strip and of each gate,
# in x order within each row. A net that starts with "_" is an inner node of a series stack.
PAIR_ORDER = "ABBAABBAABBAABBA"

# S1 and S3 share their drain, so the input node has one small junction and equal gate wiring on both sides
input_switches = [
    Mos("XMSD", "n", 0.15, 0.13, 1, "VIN VIN", "gd", down="VIN", gate_side="left"),
    Mos("XMS1_XMS3", "n", 0.6, 0.13, 2, "VIN inp VOUT", "g1 g3", down="VIN VOUT", split=True),
]
s1_pulldowns = [
    Mos("XMGDN", "hn", 0.3, 0.45, 1, "VSS gd", "s1en", gate_side="left"),
    Mos("XMG1N", "hn", 0.3, 0.45, 1, "VSS g1", "s1enb", gate_side="left"),
]
s3_pulldown = [
    Mos("XMG3N", "hn", 0.3, 0.45, 1, "g3 VSS", "s3enb"),
]
input_pair = [
    Mos("XMPAB", "hp", 320, 0.4, 32, pair_drains(PAIR_ORDER),
        " ".join("inp inp" if d == "A" else "VOUT VOUT" for d in PAIR_ORDER), bottom="inp", bottom_at=15),
]
sinks = [
    Mos("XMSA", "n", 4, 4, 4, "VSS _sa1 pa _sa2 VSS", "NBIAS"),
    2.0,
    Mos("XMSB", "n", 4, 4, 4, "VSS _sb1 pb _sb2 VSS", "NBIAS", gate_side="left"),
]
diode_loads_1 = [
    Mos("XMLDA1", "hn", 10, 4, 10, pattern("VSS", "pa", count=11), "pa"),
    Mos("XMLDB1", "hn", 10, 4, 10, pattern("VSS", "pb", count=11), "pb", gate_side="left"),
]
diode_loads_2 = [
    Mos("XMLDB2", "hn", 10, 4, 10, pattern("VSS", "pb", count=11), "pb"),
    Mos("XMLDA2", "hn", 10, 4, 10, pattern("VSS", "pa", count=11), "pa", gate_side="left"),
]
cross_loads_1 = [
    Mos("XMLXA1", "hn", 9, 4, 9, pattern("VSS", "pa", count=10), "pb"),
    Mos("XMOM", "hn", 4, 4, 2, "omir VSS onull", "omir"),
    Mos("XMLXB1", "hn", 9, 4, 9, pattern("pb", "VSS", count=10), "pa", gate_side="left"),
]
cross_loads_2 = [
    Mos("XMLXB2", "hn", 9, 4, 9, pattern("VSS", "pb", count=10), "pa"),
    9.06,
    Mos("XMLXA2", "hn", 9, 4, 9, pattern("pa", "VSS", count=10), "pb", gate_side="left"),
]
pbias_units = [
    Mos("XMPT", "p", 8, 4, 4, "VDD tailp VDD tailp VDD", "PBIAS", down="tailp"),
    Mos("XMAT", "p", 8, 4, 4, "auxa _auxm1 VDD _auxm2 auxb", "PBIAS"),
    Mos("XMOT", "p", 4, 4, 2, "VDD _tailm tailo", "PBIAS"),
]
aux_resistor = [Resistor("XRAUX", 0.5, 736, 8, "auxa auxb")]
ota = [
    Mos("XMAN", "p", 2, 2, 1, "auxa pb", "vcn", down="auxa pb"),
    Mos("XMOAB", "p", 8, 4, 4, "onull tailo omir tailo onull", "pa pb pb pa", bottom="pb", down="tailo omir"),
    Mos("XMAR", "p", 2, 2, 1, "pa auxb", "VREF_AUX", down="auxb pa"),
    Mos("XMSCP", "p", 0.3, 0.13, 1, "onull NOUT", "swcb"),
]
output_switches = [
    Mos("XMCM", "n", 0.15, 0.13, 1, "VREF_AUX VCM", "HOLD", down="VREF_AUX"),
    Mos("XMSMD", "n", 0.15, 0.13, 1, "VCM VCM", "swmb"),
    Mos("XMSM", "n", 0.3, 0.13, 1, "VCM onull", "swm", down="onull"),
    Mos("XMSC_XMSR", "n", 0.6, 0.13, 2, "onull NOUT VREF_AUX", "swc swr", down="onull NOUT VREF_AUX", split=True),
    Mos("XMSN", "n", 0.3, 0.13, 1, "onull vcn", "PH2", down="onull", gate_side="left"),
    Mos("XMSND", "n", 0.15, 0.13, 1, "vcn vcn", "ph2b", gate_side="left"),
    Mos("XMCN", "n", 0.15, 0.13, 1, "vcn VREF_AUX", "cnclamp", down="VREF_AUX", gate_side="left"),
]
replica = [
    Mos("XMREPB", "p", 2, 4, 1, "VDD vrep", "PBIAS", down="vrep"),
]
startup = [
    Mos("XMSS", "hp", 0.3, 0.45, 1, "VDD su", "holdb"),
    Mos("XMSU", "hp", 0.3, 2, 1, "su vboot", "vboot"),
]
flying_top = [
    Mos("XMFT1", "p", 1, 0.13, 1, "vboot ftop", "foutb"),
]
boot_drivers = [
    Mos("XMGDP", "p", 0.3, 0.5, 1, "vboot gd", "s1en"),
    Mos("XMG1P", "p", 0.3, 0.5, 1, "vboot g1", "s1enb"),
]
boot_driver_s3 = [
    Mos("XMG3P", "p", 0.3, 0.5, 1, "g3 vboot", "s3enb"),
]
boot_switches = [
    Mos("XMFB0", "n", 0.3, 0.13, 1, "VSS fbot", "fgnd"),
    Mos("XMFB1", "n", 0.3, 0.13, 1, "vloc fbot", "fout"),
    Mos("XMFT0", "n", 1, 0.13, 1, "vrep ftop", "fgnd"),
    Mos("XMRS", "n", 0.3, 0.13, 1, "VOUT vloc", "HOLD"),
]
replica_diode = [
    Mos("XMREP", "hn", 2, 4, 1, "VSS vrep", "vrep"),
    Mos("XMRL", "hn", 4, 0.45, 1, "VOUT vloc", "vboot"),
]
logic_1 = [
    Std("XIPH1", "sg13g2_inv_1", "Y:ph1b:up A:PH1:down"),
    Std("XIPH2", "sg13g2_inv_1", "Y:ph2b:up A:PH2:down"),
    Std("XISEN", "sg13g2_inv_1", "Y:senseb:up A:SENSE:down"),
    Std("XIHLD", "sg13g2_inv_1", "Y:holdb:up A:HOLD:down"),
    Std("XNC1", "sg13g2_nand2_1", "Y:ncl:up A:PH1:down B:senseb:down"),
    Std("XNC2", "sg13g2_nand2_1", "Y:cnclamp:up A:EN:down B:ncl:down"),
    Std("XNS1", "sg13g2_nand2_1", "Y:s1reqb:up A:PH1:down B:SENSE:down"),
    Std("XNS3", "sg13g2_nor2_1", "Y:s3reqb:up A:PH2:down B:senseb:down"),
    Std("XAM", "sg13g2_and2_1", "X:swm:up A:PH1:down B:holdb:up"),
    Std("XAC", "sg13g2_and2_1", "X:swc:up A:PH1:down B:HOLD:down"),
    Std("XARS", "sg13g2_and2_1", "X:swr:up A:rsq:down B:HOLD:up"),
]
logic_2 = [
    Std("XNE1", "sg13g2_nor2_1", "Y:s1en:up A:s1reqb:down B:s3en:down"),
    Std("XNE3", "sg13g2_nor2_1", "Y:s3en:up A:s3reqb:down B:s1en:down"),
    Std("XIE1", "sg13g2_inv_1", "Y:s1enb:up A:s1en:down"),
    Std("XIE3", "sg13g2_inv_1", "Y:s3enb:up A:s3en:down"),
    Std("XIM", "sg13g2_inv_1", "Y:swmb:up A:swm:down"),
    Std("XIC", "sg13g2_inv_1", "Y:swcb:up A:swc:down"),
    Std("XNF0", "sg13g2_nor2_1", "Y:fgnd:up A:PH1:down B:fout:down"),
    Std("XNF1", "sg13g2_nor2_1", "Y:fout:up A:ph1b:down B:fgnd:down"),
    Std("XIF", "sg13g2_inv_1", "Y:foutb:up A:fout:down"),
    Std("XNR1", "sg13g2_nor2_1", "Y:rsq:up A:PH1:down B:rsqb:down"),
    Std("XNR2", "sg13g2_nor2_1", "Y:rsqb:up A:PH2:down B:rsq:down"),
]
for item in logic_1 + logic_2:
    item.width = {"sg13g2_inv_1": 1.44, "sg13g2_nand2_1": 1.92, "sg13g2_nor2_1": 1.92, "sg13g2_and2_1": 2.4}[item.master]

# Floorplan: rows by kind, x (left edge, or centre), and baseline y or the rows they stand on
CHANNEL = "channel"
rows = [
    Row("input_switches", "n", 0, 3, input_switches, "VSS", axis=("XMS1_XMS3", 1)),
    Row("s1_pulldowns", "hn", -11.0, 3, s1_pulldowns, "VSS", share="input_switches"),
    Row("s3_pulldown", "hn", 5.5, 3, s3_pulldown, "VSS", share="input_switches"),
    Row("boot_drivers", "p", -19.5, 3, boot_drivers, "vboot", share="input_switches"),
    Row("boot_driver_s3", "p", 11.5, 3, boot_driver_s3, "vboot", share="input_switches"),
    Row("input_pair", "hp", 0, ("input_switches", 0.5), input_pair, "VDD", centre=True),
    Row("sinks", "n", 0, ("input_pair", 0.5), sinks, "VSS", centre=True),
    Row("replica", "p", -44, 3, replica, "VDD", region="left"),
    Row("boot_switches", "n", -44, ("replica boot_drivers", 0.5), boot_switches, "VSS", region="left"),
    Row("replica_diode", "hn", -32.5, ("replica boot_drivers", 0.5), replica_diode, "VSS", region="left", share="boot_switches"),
    Row("flying_top", "p", -44, ("boot_switches", 0.5), flying_top, "vboot", region="left"),
    Row("startup", "hp", -37, ("boot_switches", 0.5), startup, "VDD", region="left", share="flying_top"),
    Row("logic_1", "std", 17, 3, logic_1, gap=0, region="right"),
    Row("logic_2", "std", 17, ("logic_1", 0.5), logic_2, gap=0, region="right"),
    Row(CHANNEL, "channel", 0, ("sinks flying_top startup logic_2", 0.5), []),
    Row("diode_loads_1", "hn", 0, (CHANNEL, 0.5), diode_loads_1, "VSS", gap=2, centre=True),
    Row("diode_loads_2", "hn", 0, ("diode_loads_1", 0.5), diode_loads_2, "VSS", gap=2, centre=True),
    Row("cross_loads_1", "hn", 0, ("diode_loads_2", 0.5), cross_loads_1, "VSS", gap=2, centre=True),
    Row("cross_loads_2", "hn", 0, ("cross_loads_1", 0.5), cross_loads_2, "VSS", gap=2, centre=True),
    Row("pbias_units", "p", 0, ("cross_loads_2", 0.5), pbias_units, "VDD", centre=True),
    Row("aux_resistor", "res", 0, ("pbias_units", 0.5), aux_resistor, centre=True),
    Row("ota", "p", 0, ("aux_resistor", 0.5), ota, "VDD", centre=True),
    Row("output_switches", "n", 0, ("ota", 0.5), output_switches, "VSS", gap=1.6, axis=("XMSC_XMSR", 1)),
]
# Capacitors: lower left corner, plates, top plate landing (side, place along it), a point of the bottom plate
caps = [
    Cap("XCM", 36.5, 36.5, -62.0, ("output_switches", 1.0), "VCM", "VSS", ("below", -28.0), (-45.0, None)),
    CapArray("XCN", 40.8, 40.8, 4, -22.8, ("output_switches", 1.0), "vcn", "VSS", (40.0, None)),
    Cap("XCF", 14, 14, -61.4, -0.9, "ftop", "fbot", ("right", 11.5), (-48.0, 7.0), regions=("left", "left")),
    Cap("XCR", 8.2, 8.2, -61.4, 18.0, "vboot", "VSS", ("right", 22.0), (-55.0, 26.0), regions=("left", "centre")),
    Cap("XCL", 25.8, 25.8, 41.1, -0.9, "vloc", "VSS", ("left", 12.0), (50.0, 0.0), regions=("right", "right")),
]

rows_by_name = {row.name: row for row in rows}

PORTS = "VDD VSS VIN VOUT PH1 PH2 SENSE HOLD EN NOUT VCM PBIAS NBIAS VCASP VCASN VREF_AUX".split()
UNUSED_PORTS = {"VCASP": (-30.0, 67.0), "VCASN": (-30.0, 65.0)}


def span(points):
    return min(p[0] for p in points), max(p[0] for p in points)


def bar_y(key):
    row = rows_by_name[key[0]]
    return row.top_base if key[1] == "up" else row.bottom_base


def spine_reach(net, region, spines, bars):
    keys = [k for k in bars if k[2] == net and rows_by_name[k[0]].region == region]
    ys = [bar_y(k) for k in keys] + [sp[4] for sp in spines if sp[0] == net and sp[4] is not None]
    regions = {rows_by_name[k[0]].region for k in bars if k[2] == net}
    if len(regions) > 1:
        ys.append(rows_by_name[CHANNEL].y)
    return min(ys) - 1.0, max(ys) + 1.0


def free_spine(net, region, keys, spines, bars):
    """The nearest x to the bars' common range where an M5 spine meets no other."""
    ranges = [span(bars[k]) for k in keys]
    low, high = max(r[0] for r in ranges), min(r[1] for r in ranges)
    want = (low + high) / 2 if low <= high else sum(sum(r) for r in ranges) / (2 * len(ranges))
    y0, y1 = spine_reach(net, region, spines, bars)
    for step in range(600):
        x = snap(round((want + (step + 1) // 2 * PITCH * (1 if step % 2 else -1)) / PITCH) * PITCH)
        clear = all(sp[0] == net or abs(sp[2] - x) >= PITCH + (0.5 if sp[4] is not None else 0) or not (a < y1 and y0 < b)
                    for sp in spines for a, b in [spine_reach(sp[0], sp[1], spines, bars)])
        clear = clear and all(cap.bottom_net == net or not (cap.bbox[0] - 0.6 < x < cap.bbox[2] + 0.6
                                                           and cap.bbox[1] - 0.6 < y1 and y0 < cap.bbox[3] + 0.6)
                              for cap in caps)
        if clear:
            return x
    raise SystemExit(f"no room for a spine of {net}")


def build():
    """Draw the whole cell once, and return the row bands and the wiring conflicts."""
    global top
    top = gdstk.Cell("null_stage")
    shapes.clear()

    # Place every row and capacitor
    print("placing devices", flush=True)
    for row in rows:
        row.draw()
    for cap in caps:
        cap.draw()

    # Group the accesses of each row into bars, one per net and side
    bars = {}
    for row in rows:
        for net, x, y, side in row.accesses:
            bars.setdefault((row.name, side, net), []).append((x, y))
    anchors = [(net, x, y, region) for cap in caps for (net, x, y), region in zip(cap.anchors, cap.regions)]
    nets = sorted({key[2] for key in bars} | {a[0] for a in anchors})
    region_of = {row.name: row.region for row in rows}

    # Spines: capacitor landings, then one per net and region, and a channel bar where a net leaves its region
    spines = []          # [net, region, x, connected bar keys, anchor y or None]
    for net, x, y, region in anchors:
        spines.append([net, region, x, [], y])
    for net in nets:
        keys = [k for k in bars if k[2] == net]
        regions = sorted({region_of[k[0]] for k in keys} | {a[3] for a in anchors if a[0] == net})
        crossing = len(regions) > 1
        for region in regions:
            here = [k for k in keys if region_of[k[0]] == region]
            if not here or (len(here) < 2 and not crossing):
                continue
            if any(sp[0] == net and sp[1] == region for sp in spines) and not crossing:
                continue
            x = free_spine(net, region, here, spines, bars)
            spines.append([net, region, x, [], None])
        if crossing:
            for sp in spines:
                if sp[0] == net and sp[4] is not None and not [k for k in keys if region_of[k[0]] == sp[1]]:
                    sp.append("channel")
            xs = [(sp[2], 0) for sp in spines if sp[0] == net and (sp[4] is None or sp[-1] == "channel")]
            bars[(CHANNEL, "up", net)] = xs
    for key, points in bars.items():
        net, region = key[2], region_of[key[0]]
        mine = [sp for sp in spines if sp[0] == net and (sp[1] == region or key[0] == CHANNEL)]
        x0, x1 = span(points)
        inside = [sp for sp in mine if x0 - 0.01 <= sp[2] <= x1 + 0.01]
        if key[0] == CHANNEL:
            inside = [sp for sp in spines if sp[0] == net and (sp[4] is None or sp[-1] == "channel")]
        if not inside and mine:
            inside = [min(mine, key=lambda sp: min(abs(sp[2] - x0), abs(sp[2] - x1)))]
        own = [sp for sp in mine if sp[4] is None]
        if own and not [sp for sp in inside if sp[4] is None]:
            inside.append(min(own, key=lambda sp: min(abs(sp[2] - x0), abs(sp[2] - x1))))
        for sp in inside:
            sp[3].append(key)
    for sp in spines:
        if sp[4] is not None and not sp[3]:
            here = [k for k in bars if k[2] == sp[0] and region_of[k[0]] == sp[1] and k[0] != CHANNEL]
            if here:
                sp[3].append(min(here, key=lambda k: min(abs(x - sp[2]) for x, _ in bars[k])))

    # Give each bar an M4 slot above or below its row, shared by rows that stand side by side
    slot_of = {}
    groups = {}
    for row in rows:
        groups.setdefault(row.share or row.name, []).append(row)
    for members in groups.values():
        names = {row.name for row in members}
        top_base = max(row.top_base for row in members)
        bottom_base = min(row.bottom_base for row in members)
        for row in members:
            row.slots = {}
        for side in ("up", "down"):
            keys = sorted((k for k in bars if k[0] in names and k[1] == side), key=lambda k: -len(bars[k]))
            used = []
            for key in keys:
                xs = [p[0] for p in bars[key]] + [sp[2] for sp in spines if key in sp[3]]
                left, right = min(xs) - 0.145, max(xs) + 0.145
                if right - left < 0.75:
                    left, right = (left + right) / 2 - 0.375, (left + right) / 2 + 0.375
                slot = 0
                while any(s == slot and left < b + 0.3 and a - 0.3 < right for s, a, b in used):
                    slot += 1
                used.append((slot, left, right))
                y = top_base + slot * PITCH if side == "up" else bottom_base - slot * PITCH
                slot_of[key] = (snap(y), left, right)
            for row in members:
                row.slots[side] = 1 + max([s for s, _, _ in used], default=-1)
        for row in members:
            row.top_base, row.bottom_base = top_base, bottom_base
            xs = [v[1] for k, v in slot_of.items() if k[0] == row.name] + [v[2] for k, v in slot_of.items() if k[0] == row.name]
            if row.kind == "channel" and xs:
                row.x0, row.x1 = min(xs) + 1.5, max(xs) - 1.5

    # Draw bars, the M3 drops to them and the spines
    print("drawing wires", flush=True)
    for key, (y, left, right) in slot_of.items():
        net = key[2]
        if right - left < 0.75:
            left, right = (left + right) / 2 - 0.375, (left + right) / 2 + 0.375
        box(METAL[4], left, y - 0.1, right, y + 0.1, net)
        if key[0] == CHANNEL:
            continue
        for x, ya in bars[key]:
            low, high = min(ya, y) - 0.145, max(ya, y) + 0.145
            if high - low < 0.75:
                high = low + 0.75 if ya <= y else high
                low = high - 0.75
            box(METAL[3], x - 0.1, low, x + 0.1, high, net)
            via(3, x, y, net)
    for net, region, x, keys, anchor, *_ in spines:
        ys = [slot_of[k][0] for k in keys] + ([anchor] if anchor is not None else [])
        if len(ys) < 2:
            print(f"warning: spine of {net} at {x} joins nothing")
            continue
        for k in keys:
            via(4, x, slot_of[k][0], net)
        box(METAL[5], x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145, net)

    # Check that every net is one piece
    for net in nets:
        pieces = {k: k for k in bars if k[2] == net}

        def find(k):
            while pieces[k] != k:
                k = pieces[k]
            return k
        for sp in spines:
            if sp[0] == net and len(sp[3]) > 1:
                for k in sp[3][1:]:
                    pieces[find(k)] = find(sp[3][0])
        if len({find(k) for k in pieces}) > 1:
            print(f"conflict: {net} is drawn in {len({find(k) for k in pieces})} pieces")

    # Label the ports on an M4 bar of theirs, and bring the unused ones out on M4 stubs
    for net in PORTS:
        if net in UNUSED_PORTS:
            x, y = UNUSED_PORTS[net]
            box(METAL[4], x - 0.5, y - 0.1, x + 0.5, y + 0.1, net)
        else:
            key = min((k for k in slot_of if k[2] == net), key=lambda k: k[0] == CHANNEL)
            y, left, right = slot_of[key]
            x = (left + right) / 2
        x, y = snap(x), snap(y)
        top.add(gdstk.Label(net, (x, y), layer=METAL[4][0], texttype=LABEL))
        box((METAL[4][0], PIN), x - 0.1, y - 0.1, x + 0.1, y + 0.1, net)

    # Check the wiring and the row bands
    problems = []
    for level in (2, 3, 4, 5):
        for a, b, x, y in touching(METAL[level], 0.21):
            problems.append(f"M{level}: {a} and {b} closer than 0.21 um at ({x}, {y})")
    for row in rows:
        margin = 2.0 if row.kind in ("hn", "hp") else 1.5
        row.band = (row.x0 - margin, row.bottom_base - row.slots["down"] * PITCH,
                    row.x1 + margin, row.top_base + (row.slots["up"] - 1) * PITCH + 0.1)
    for cap in caps:
        for row in rows:
            if overlap(cap.bbox, row.band):
                problems.append(f"capacitor {cap.name} overlaps row {row.name}")
    for i, a in enumerate(rows):
        for b in rows[i + 1:]:
            if overlap(a.band, b.band) and not (a.share or a.name) == (b.share or b.name):
                problems.append(f"rows {a.name} and {b.name} overlap")
    return problems


def overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


# Report wires of two nets that touch on one metal, so a table entry can be moved
def touching(layer, space):
    found = []
    items = sorted((s for s in shapes if s[0] == layer and s[1]), key=lambda s: s[2])
    for i, a in enumerate(items):
        for b in items[i + 1:]:
            if b[2] > a[4] + space:
                break
            if a[1] != b[1] and b[3] < a[5] + space and a[3] < b[5] + space:
                found.append((a[1], b[1], round(max(a[2], b[2]), 3), round(max(a[3], b[3]), 3)))
    return found


# Stack the rows given as "above" another, then draw for good
placement = {row.name: row.y for row in rows}
for row in rows:
    row.y = 0 if isinstance(row.y, tuple) else row.y
cap_place = {cap.name: cap.y for cap in caps}
for cap in caps:
    cap.y = 0 if isinstance(cap.y, tuple) else cap.y
for attempt in range(6):
    for row in rows:
        if isinstance(placement[row.name], tuple):
            below, clearance = placement[row.name]
            tops = [r.y + (r.extent[1] if hasattr(r, "extent") else 8) for r in map(rows_by_name.get, below.split())]
            row.y = snap(max(tops) + clearance - (row.extent[0] if hasattr(row, "extent") else -3))
    for cap in caps:
        if isinstance(cap_place[cap.name], tuple):
            below, clearance = cap_place[cap.name]
            under = rows_by_name[below]
            cap.y = snap(under.y + (under.extent[1] if hasattr(under, "extent") else 8) + clearance + 0.6)
    build()
    for row in rows:
        row.extent = (row.band[1] - row.y, row.band[3] - row.y)
problems = build()
for problem in problems[:60]:
    print("conflict:", problem)



def picture(path):
    """Draw the main layers with matplotlib, small enough to commit."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    layers = [(NWELL, "#e8e070", 0.25), (TGO, "#9fd8e0", 0.25), (ACTIV, "#2e9e44", 0.6), (GATPOLY, "#c0392b", 0.6),
              (POLYRES, "#c0392b", 0.6),
              (METAL[1], "#3b5bdb", 0.35), (METAL[3], "#d63384", 0.5), (METAL[4], "#f08c00", 0.5),
              (METAL[5], "#868e96", 0.6), (METAL[6], "#495057", 0.35)]
    figure, axes = plt.subplots(figsize=(6.2, 8.2))
    polygons = top.get_polygons(depth=None)
    for layer, colour, alpha in layers:
        points = [p.points for p in polygons if (p.layer, p.datatype) == layer]
        axes.add_collection(PolyCollection(points, facecolors=colour, alpha=alpha, linewidths=0))
    for label in top.labels:
        axes.annotate(label.text, label.origin, fontsize=5)
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"null_stage, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
    figure.savefig(path, dpi=110, bbox_inches="tight")


# Write the GDS, and the picture when asked
os.makedirs(os.path.dirname(OUT), exist_ok=True)
library = gdstk.Library("null_stage", unit=1e-6, precision=1e-9)
library.add(top, *top.dependencies(True))
library.write_gds(OUT)
(x0, y0), (x1, y1) = top.bounding_box()
for row in rows:
    print(f"row {row.name:16s} x {row.band[0]:7.2f} .. {row.band[2]:7.2f}  y {row.band[1]:7.2f} .. {row.band[3]:7.2f}")
print(f"wrote {OUT}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {len(problems)} conflicts")
if "--picture" in sys.argv:
    picture(sys.argv[sys.argv.index("--picture") + 1])
sys.exit(1 if problems else 0)
