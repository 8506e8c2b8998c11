"""Draws the cell array (tiles, end tiles and replica chains) as build/layout/array.gds.

  python3 tools/array_layout.py [--png doc/array_layout.png]
"""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
BUILD = ROOT / "build" / "layout"
STAGES = 48
LEAVES = ["delay_cell", "tap_buffer", "arbiter", "arbiter_dummy"]
KIT = "ihp-sg13g2"

# layers (number, datatype)
ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0)
METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2 = (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)
VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
CUTS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2]
PIN = 2

# cut size, cut space, enclosure below, enclosure above (nm)
CUT_RULES = {VIA1: (190, 220, 50, 50), VIA2: (190, 220, 50, 50), VIA3: (190, 220, 50, 50),
             VIA4: (190, 220, 50, 50), TOPVIA1: (420, 420, 100, 420), TOPVIA2: (900, 1060, 500, 500)}

# sheet resistance (ohm/sq) and cut resistance (ohm), from the kit's typical ITF table
# (libs.tech/parasitics/itf/sg13g2_typ.itf, RPSQ and RPV)
SHEET = {METAL1: 0.110, METAL2: 0.088, METAL3: 0.088, METAL4: 0.088, METAL5: 0.088,
         TOPMETAL1: 0.018, TOPMETAL2: 0.011}
CUT_OHMS = {VIA1: 9.0, VIA2: 9.0, VIA3: 9.0, VIA4: 9.0, TOPVIA1: 2.2, TOPVIA2: 1.1}

# row template (nm)
RAIL = 1400
TRACK_PITCH = 440
TRACK_WIDTH = 200
DEVICE_GAP = 620
MARGIN = 700
ROW_GAP = 600
M3_WIDTH = 200
STRAP_WIDTH = 500


# ---------------------------------------------------------------- netlists

def subckts(paths):
    """Subcircuits by name: ports and instances (name, nets, master, parameters)."""
    table = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = {"ports": words[2:], "instances": []}
                table[words[1]] = current
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                nets = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                current["instances"].append((words[0], nets[:-1], nets[-1], params))
            elif current is not None and head[0] in "crlvi":
                raise ValueError(f"{path}: {words[0]} is no transistor or subcircuit; the drawn array holds only devices")
    return table


def devices(table, name):
    """The transistors of a leaf as dicts, with kind, size and terminals."""
    found = []
    for instance, nets, master, params in table[name]["instances"]:
        if master not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise ValueError(f"{name}: {instance} is a {master}, and a leaf holds only sg13_lv devices")
        fingers = int(params.get("ng", "1"))
        if fingers % 2:
            raise ValueError(f"{name}: {instance} has {fingers} fingers, and every drawn device has an even count")
        drain, gate, source, body = nets
        kind = master.split("_")[-1]
        if body != ("vss" if kind == "nmos" else "vdd"):
            raise ValueError(f"{name}: {instance} has its body on {body}")
        found.append({"name": instance, "kind": kind, "w": params["w"], "l": params["l"], "ng": fingers,
                      "d": drain, "g": gate, "s": source})
    return found


def device_key(device):
    clean = lambda value: value.replace(".", "p")
    return f"{device['kind']}_w{clean(device['w'])}_l{clean(device['l'])}_ng{device['ng']}"


# ---------------------------------------------------------------- kit PCells

def generate_pcells(out, specs):
    """Runs in KLayout's Python: one PCell at a time, each flattened into a cell of its own."""
    kit = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "klayout"
    sys.path.append(str(kit / "python"))
    sys.path.append(str(kit / "python" / "pycell4klayout-api" / "source" / "python"))
    import pya
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

    layout = pya.Layout()
    layout.dbu = 0.001
    for spec in specs:
        variant = layout.create_cell(spec["kind"], "SG13_dev", {"w": spec["w"], "l": spec["l"], "ng": str(spec["ng"])})
        if variant is None:
            raise SystemExit(f"SG13_dev has no {spec['kind']}")
        cell = layout.create_cell(spec["key"])
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        cell.flatten(True)
    keep = {layout.cell(spec["key"]).cell_index() for spec in specs}
    for index in [cell.cell_index() for cell in layout.each_cell() if cell.cell_index() not in keep]:
        if layout.is_valid_cell_index(index):
            layout.delete_cell(index)
    layout.write(str(out))


def kit_devices(specs, folder):
    """gdstk cells of the kit's PCells, keyed as device_key."""
    import gdstk

    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "devices.gds"
    request = folder / "devices.json"
    request.write_text(json.dumps(specs, indent=1))
    python = os.environ.get("PYTHON_EXE", "python3")
    environment = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "klayout"))
    subprocess.run([python, __file__, "--pcells", str(out), str(request)], check=True, env=environment)
    library = gdstk.read_gds(str(out), unit=1e-6)
    cells = {cell.name: cell for cell in library.cells}
    missing = [spec["key"] for spec in specs if spec["key"] not in cells]
    if missing:
        raise RuntimeError(f"the kit's PCells gave no {', '.join(missing)}")
    return cells


# ---------------------------------------------------------------- drawing

class Drawing:
    """A gdstk cell drawn in integer nanometres."""

    def __init__(self, name):
        import gdstk

        self.gdstk = gdstk
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty rectangle on {layer}: {x0} {y0} {x1} {y1}")
        self.cell.add(self.gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                           layer=layer[0], datatype=layer[1]))

    def place(self, other, x, y):
        self.cell.add(self.gdstk.Reference(other, (x / 1000, y / 1000)))

    def label(self, layer, text, x, y):
        """A port: text and a small pin shape on the metal under it."""
        self.rect((layer[0], PIN), x - 100, y - 100, x + 100, y + 100)
        self.cell.add(self.gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=PIN))

    def cuts(self, cut, x0, y0, x1, y1):
        """As many cuts as fit in the box, with the metal above and below; the count is returned."""
        size, space, below, above = CUT_RULES[cut]
        inner = max(below, above)
        columns = (x1 - x0 - 2 * inner + space) // (size + space)
        rows = (y1 - y0 - 2 * inner + space) // (size + space)
        if columns < 1 or rows < 1:
            raise ValueError(f"no {cut} fits in {x0} {y0} {x1} {y1}")
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        left = snap(x0 + (x1 - x0 - width) // 2)
        bottom = snap(y0 + (y1 - y0 - height) // 2)
        for i in range(columns):
            for j in range(rows):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                self.rect(cut, x, y, x + size, y + size)
        index = CUTS.index(cut)
        self.rect(METALS[index], left - below, bottom - below, left + width + below, bottom + height + below)
        self.rect(METALS[index + 1], left - above, bottom - above, left + width + above, bottom + height + above)
        return columns * rows

    def via(self, cut, x, y, below="h", above="h"):
        """One cut centred on x, y; each pad has its wide enclosure along its wire ("h" or "v")."""
        size, _, wide, _ = CUT_RULES[cut]
        if cut in (TOPVIA1, TOPVIA2):
            return self.cuts(cut, x - size // 2 - CUT_RULES[cut][3], y - size // 2 - CUT_RULES[cut][3],
                             x + size // 2 + CUT_RULES[cut][3], y + size // 2 + CUT_RULES[cut][3])
        half = size // 2
        self.rect(cut, x - half, y - half, x + half, y + half)
        index = CUTS.index(cut)
        for metal, direction in ((METALS[index], below), (METALS[index + 1], above)):
            narrow = 10 if metal == METAL1 else 5
            along, across = half + wide, half + narrow
            if direction == "h":
                self.rect(metal, x - along, y - across, x + along, y + across)
            else:
                self.rect(metal, x - across, y - along, x + across, y + along)
        return 1

def snap(value, grid=5):
    return int(round(value / grid)) * grid


def boxes(cell, layer):
    """Bounding boxes (nm) of a cell's polygons on one layer."""
    found = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append(tuple(snap(value * 1000) for value in (x0, y0, x1, y1)))
    return sorted(set(found))


def device_shape(cell):
    """Active box, finger boxes and contact stripe centres of a PCell, in its own nm."""
    active = boxes(cell, ACTIV)
    x0, y0 = min(box[0] for box in active), min(box[1] for box in active)
    x1, y1 = max(box[2] for box in active), max(box[3] for box in active)
    fingers = sorted({box for box in boxes(cell, GATPOLY)})
    stripes = {}
    for box in boxes(cell, METAL1):
        centre = (box[0] + box[2]) // 2
        low, high = stripes.get(centre, (box[1], box[3]))
        stripes[centre] = (min(low, box[1]), max(high, box[3]))
    return {"active": (x0, y0, x1, y1), "fingers": fingers, "stripes": sorted(stripes.items())}


# ---------------------------------------------------------------- leaves

class Leaf:
    """One leaf drawn as a row: NMOS below, PMOS above, routing tracks on Metal2 between them."""

    def __init__(self, name, ports, parts, shapes):
        self.name, self.ports = name, ports
        biased = [part for part in parts if part["g"] in ports and part["g"].startswith("vb")]
        self.parts = biased + [part for part in parts if part not in biased]
        self.shapes = shapes
        self.place()
        self.assign_tracks()

    def place(self):
        self.pins = {}
        x = MARGIN
        for part in self.parts:
            shape = self.shapes[device_key(part)]
            ax0, _, ax1, _ = shape["active"]
            part["x"] = x - ax0
            part["shape"] = shape
            rail = "vss" if part["kind"] == "nmos" else "vdd"
            outer, inner = (part["s"], part["d"]) if part["d"] != rail else (part["d"], part["s"])
            part["stripes"] = []
            for index, (centre, span) in enumerate(shape["stripes"]):
                net = outer if index % 2 == 0 else inner
                part["stripes"].append((part["x"] + centre, span, net, net == rail))
                if net != rail:
                    self.pins.setdefault(net, []).append(part["x"] + centre)
            part["gate_x"] = x - 350
            self.pins.setdefault(part["g"], []).append(part["gate_x"])
            x += ax1 - ax0 + DEVICE_GAP
        self.width = snap(x - DEVICE_GAP + 300)
        self.tie_x = 450

    def assign_tracks(self):
        first = [port for port in self.ports if port.startswith("in") or port.startswith("d_") or port == "clk"]
        last = [port for port in self.ports if port.startswith("out")]
        middle = [port for port in self.ports if port not in first + last and port not in ("vdd", "vss")]
        order = first + middle
        self.track_of = {net: index for index, net in enumerate(order)}
        self.spans = {net: (150, self.width - 150) for net in order + last}
        lanes = []
        inner = sorted((net for net in self.pins if net not in self.spans), key=lambda net: min(self.pins[net]))
        for net in inner:
            xs = self.pins[net] + ([self.tie_x] if net in ("vdd", "vss") else [])
            start, end = min(xs) - 150, max(xs) + 150
            self.spans[net] = (start, end)
            for lane, reach in enumerate(lanes):
                if reach + 300 <= start:
                    lanes[lane] = end
                    break
            else:
                lanes.append(end)
                lane = len(lanes) - 1
            self.track_of[net] = len(order) + lane
        for index, net in enumerate(last):
            self.track_of[net] = len(order) + len(lanes) + index
        self.tracks = len(order) + len(lanes) + len(last)
        self.last = last

    def heights(self):
        active = lambda kind: [part["shape"]["active"] for part in self.parts if part["kind"] == kind]
        return (max((box[3] - box[1] for box in active("nmos")), default=0),
                max((box[3] - box[1] for box in active("pmos")), default=0))

    def draw(self, template, cells):
        drawing = Drawing(self.name)
        width, height = self.width, template.height
        self.drawing = drawing
        draw_rails(drawing, width, template)

        # devices, gate bars and stubs
        for part in self.parts:
            shape = part["shape"]
            _, ay0, _, ay1 = shape["active"]
            nmos = part["kind"] == "nmos"
            y = template.n_top - ay1 if nmos else template.p_bottom - ay0
            drawing.place(cells[device_key(part)], part["x"], y)
            gate_x = part["gate_x"]
            right = part["x"] + max(box[2] for box in shape["fingers"])
            if nmos:
                bar = template.n_top + 250
                for box in shape["fingers"]:
                    drawing.rect(GATPOLY, part["x"] + box[0], template.n_top, part["x"] + box[2], bar + 300)
            else:
                bar = template.p_bar
                for box in shape["fingers"]:
                    drawing.rect(GATPOLY, part["x"] + box[0], bar, part["x"] + box[2], template.p_bottom)
            drawing.rect(GATPOLY, gate_x - 150, bar, right, bar + 300)
            drawing.rect(CONT, gate_x - 80, bar + 70, gate_x + 80, bar + 230)
            self.stub(drawing, template, gate_x, bar + 20, bar + 280, part["g"])
            for centre, (low, high), net, rail in part["stripes"]:
                if rail and nmos:
                    drawing.rect(METAL1, centre - 105, RAIL - 100, centre + 105, y + high)
                elif rail:
                    drawing.rect(METAL1, centre - 105, y + low, centre + 105, height - RAIL + 100)
                else:
                    self.stub(drawing, template, centre, y + low, y + high, net)

        # tracks, and supply tracks tied to their rail on Metal3
        for net, (start, end) in self.spans.items():
            level = template.track_y(self.track_of[net])
            drawing.rect(METAL2, start, level - TRACK_WIDTH // 2, end, level + TRACK_WIDTH // 2)
            if net in ("vdd", "vss"):
                rail = height - RAIL // 2 if net == "vdd" else RAIL // 2
                drawing.via(VIA2, self.tie_x, level, "h", "v")
                drawing.via(VIA2, self.tie_x, rail, "h", "v")
                drawing.rect(METAL3, self.tie_x - 100, min(level, rail), self.tie_x + 100, max(level, rail))
        return drawing.cell

    def stub(self, drawing, template, x, low, high, net):
        """Metal1 from a pin (low to high) to its track, with the via onto the track."""
        level = template.track_y(self.track_of[net])
        drawing.rect(METAL1, x - 105, min(low, level - 145), x + 105, max(high, level + 145))
        drawing.via(VIA1, x, level, "v", "h")

    def track_y(self, template, net):
        return template.track_y(self.track_of[net])

    def label_ports(self, drawing, template):
        """Port labels for checking the leaf alone."""
        for port in self.ports:
            if port in ("vdd", "vss"):
                drawing.label(METAL2, port, 500, template.height - RAIL // 2 if port == "vdd" else RAIL // 2)
            else:
                drawing.label(METAL2, port, self.spans[port][0] + 300, self.track_y(template, port))


class Template:
    """The row's heights, shared by every leaf so that leaves abut on their rails."""

    def __init__(self, leaves):
        self.n_height = max(leaf.heights()[0] for leaf in leaves)
        self.p_height = max(leaf.heights()[1] for leaf in leaves)
        self.tracks = max(leaf.tracks for leaf in leaves)
        self.n_top = RAIL + 600 + self.n_height
        self.p_bar = self.track_y(self.tracks - 1) + 350
        self.p_bottom = self.p_bar + 550
        self.height = self.p_bottom + self.p_height + 1700

    def track_y(self, index):
        return self.n_top + 800 + TRACK_PITCH * index


def draw_rails(drawing, width, template):
    """Metal1 and Metal2 rails over a substrate tap (vss) and a well tap (vdd)."""
    height = template.height
    for low in (0, height - RAIL):
        drawing.rect(METAL1, 0, low, width, low + RAIL)
        drawing.rect(METAL2, 0, low, width, low + RAIL)
        drawing.cuts(VIA1, 100, low + 100, width - 100, low + RAIL - 100)
    drawing.rect(ACTIV, 200, 400, width - 200, 1000)
    drawing.rect(PSD, 0, 250, width, 1150)
    drawing.rect(ACTIV, 300, height - 1000, width - 300, height - 400)
    for x in range(400, width - 560, 400):
        drawing.rect(CONT, x, 620, x + 160, 780)
        drawing.rect(CONT, x, height - 780, x + 160, height - 620)
    drawing.rect(NWELL, 0, template.p_bottom - 310, width, height)
    drawing.rect(PSD, 0, template.p_bottom - 300, width, template.p_bottom + template.p_height + 300)


def leaf_cells(table):
    """The drawn leaves, their shared template, and the kit's device cells."""
    parts = {name: devices(table, name) for name in LEAVES}
    specs = {}
    for name in LEAVES:
        for part in parts[name]:
            specs[device_key(part)] = {"key": device_key(part), "kind": part["kind"], "w": part["w"],
                                       "l": part["l"], "ng": part["ng"]}
    cells = kit_devices(list(specs.values()), BUILD / "devices")
    shapes = {key: device_shape(cell) for key, cell in cells.items() if key in specs}
    leaves = {name: Leaf(name, table[name]["ports"], parts[name], shapes) for name in LEAVES}
    template = Template(leaves.values())
    for leaf in leaves.values():
        leaf.draw(template, cells)
    return leaves, template, cells


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pcells", nargs=2, metavar=("OUT", "REQUEST"), help=argparse.SUPPRESS)
    parser.add_argument("--leaf", help="write one leaf alone")
    parser.add_argument("--out", default=str(BUILD / "array.gds"))
    parser.add_argument("--png")
    args = parser.parse_args()
    if args.pcells:
        generate_pcells(args.pcells[0], json.loads(Path(args.pcells[1]).read_text()))
        return
    import gdstk

    table = subckts([CIRCUITS / f"{name}.spice" for name in ["array", "tile", "end_tile", "replica_slow", "replica_fast"] + LEAVES])
    leaves, template, cells = leaf_cells(table)
    if args.leaf:
        leaves[args.leaf].label_ports(leaves[args.leaf].drawing, template)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(leaves[args.leaf].drawing.cell, *leaves[args.leaf].drawing.cell.dependencies(True))
        library.write_gds(args.out)
        print(f"{args.leaf}: {leaves[args.leaf].width / 1000:.2f} x {template.height / 1000:.2f} um, "
              f"{leaves[args.leaf].tracks} tracks")
        return


if __name__ == "__main__":
    main()
