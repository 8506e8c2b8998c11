"""Draws the cell array (tiles, end tiles and replica chains) as build/layout/array.gds.

  python3 tools/array_layout.py [--png doc/array_layout.png]
"""

import argparse
import json
import os
import struct
import subprocess
import sys
import zlib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
BUILD = ROOT / "build" / "layout"
STAGES = 48
LEAVES = ["delay_cell", "tap_buffer", "arbiter_core", "arbiter_load"]
# a tap buffer sits left of the cell that drives it, so its input gates are drawn at its right end
INPUTS_RIGHT = {"tap_buffer"}
# leaves whose inverters are drawn with the PMOS straight above the NMOS, to keep them narrow
STACKED = {"tap_buffer"}
# inner tracks drawn in this order, before the others of the leaf: each side of the strongarm latch next
# to its own output, since y beside sa_a coupled the falling side into the other and flipped decisions
TRACK_ORDER = {"arbiter_core": ["x", "sa_a", "sa_b", "y"]}
# leaves drawn in columns, each a PMOS over an NMOS or one alone, left to right. The delay cell keeps each
# starver beside its switch and the keepers between the two inverters, so that its internal nodes and
# outputs stay a few um long.
COLUMNS = {"delay_cell": [("xsp_b", "xsn_b"), ("xp_b", "xn_b"), ("xk_p", "xr_p"), ("xk_n", None),
                          ("xp_a", "xn_a"), ("xsp_a", "xsn_a")]}
# track slots of a column leaf, counted up from the NMOS. Where a column's NMOS and PMOS stubs share an x,
# the NMOS net lies lower. The outputs keep a free slot between them and sit at the top, which shortens
# the chain to the next row; nets that never overlap share a slot.
SLOTS = {"delay_cell": {"in_n": 0, "in_p": 0, "sn_a": 1, "sn_b": 1, "vbn": 2, "rst": 3, "vbp": 4,
                        "out_p": 6, "sp_a": 8, "sp_b": 8, "out_n": 9},
         # the input away from the first stage's output, which swings against it
         "tap_buffer": {"mid": 0, "out": 2, "in": 4}}
KIT = "ihp-sg13g2"

# layers (number, datatype)
ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0)
METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2 = (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)
VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
CUTS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2]
PIN = 2
INPUTS = ["in_p", "in_n", "in", "d_p", "d_n", "clk"]

# cut size, cut space, enclosure below, enclosure above (nm)
CUT_RULES = {VIA1: (190, 220, 50, 50), VIA2: (190, 220, 50, 50), VIA3: (190, 220, 50, 50),
             VIA4: (190, 220, 50, 50), TOPVIA1: (420, 420, 100, 420), TOPVIA2: (900, 1060, 500, 500)}
# wider cut space inside arrays of four by four or more
ARRAY_SPACE = {VIA1: 290, VIA2: 290, VIA3: 290, VIA4: 290}

# sheet resistance (ohm/sq) and cut resistance (ohm), the RPSQ and RPV entries of the kit's typical
# interconnect technology file
SHEET = {METAL1: 0.110, METAL2: 0.088, METAL3: 0.088, METAL4: 0.088, METAL5: 0.088,
         TOPMETAL1: 0.018, TOPMETAL2: 0.011}
CUT_OHMS = {VIA1: 9.0, VIA2: 9.0, VIA3: 9.0, VIA4: 9.0, TOPVIA1: 2.2, TOPVIA2: 1.1}

# row template (nm)
RAIL = 2000
TRACK_PITCH = 440
TRACK_WIDTH = 200
DEVICE_GAP = 620
MARGIN = 700
ROW_GAP = 600
STRAP_WIDTH = 500
MIN_TRACK = 800


# netlists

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


# kit PCells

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


def render(gds, png):
    """Runs in KLayout's Python: a small picture of the drawn array in the kit's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 240, 1600)
    mark_png(png, "generated by tools/array_layout.py (make layout)")


def mark_png(path, text):
    """Adds a text chunk after the PNG header."""
    data = Path(path).read_bytes()
    body = b"tEXt" + b"Comment\x00" + text.encode()
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    Path(path).write_bytes(data[:33] + chunk + data[33:])


def klayout_python(*words):
    python = os.environ.get("PYTHON_EXE", "python3")
    environment = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "klayout"))
    subprocess.run([python, __file__, *words], check=True, env=environment)


def kit_devices(specs, folder):
    """gdstk cells of the kit's PCells, keyed as device_key."""
    import gdstk

    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "devices.gds"
    request = folder / "devices.json"
    request.write_text(json.dumps(specs, indent=1))
    klayout_python("--pcells", str(out), str(request))
    library = gdstk.read_gds(str(out), unit=1e-6)
    cells = {cell.name: cell for cell in library.cells}
    missing = [spec["key"] for spec in specs if spec["key"] not in cells]
    if missing:
        raise RuntimeError(f"the kit's PCells gave no {', '.join(missing)}")
    return cells


# drawing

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
        if cut in ARRAY_SPACE and columns >= 4 and rows >= 4:
            space = ARRAY_SPACE[cut]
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


# leaves

class Leaf:
    """One leaf drawn as a row: NMOS below, PMOS above, routing tracks on Metal2 between them."""

    def __init__(self, name, ports, parts, shapes):
        self.name, self.ports = name, ports
        # input stages first, next to the wires that feed them, and the starving devices last, side by side
        inputs = [part for port in ports if port in INPUTS for part in parts if part["g"] == port]
        inputs.sort(key=lambda part: (INPUTS.index(part["g"]), part["kind"] != "pmos"))
        biased = [part for part in parts if part["g"] in ports and part["g"].startswith("vb")]
        biased.sort(key=lambda part: part["kind"] != "pmos")
        rest = [part for part in parts if part not in inputs + biased]
        self.parts = (rest + inputs if name in INPUTS_RIGHT else inputs + rest) + biased
        self.shapes = shapes
        self.place()
        self.assign_tracks()

    def place(self):
        self.pins = {}
        if self.name in COLUMNS:
            self.place_columns()
        else:
            self.place_row()
        self.width = snap(self.right - DEVICE_GAP + 300)
        self.tie_x = self.width - 450
        self.access = self.access_points()

    def put(self, part, x):
        """Places a device with its active area's left edge at x; returns the active width."""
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
        return ax1 - ax0

    def place_row(self):
        x = MARGIN
        previous = None
        for part in self.parts:
            if self.stacks_on(previous, part):
                # the two drain stubs meet on the output track, even where the contact pitches differ
                active = previous["shape"]["active"]
                x = previous["x"] + active[0]
                reach = x + active[2] - active[0]
                x = max(x + self.put(part, x), reach) + DEVICE_GAP
                previous = None
            else:
                x += self.put(part, x) + DEVICE_GAP
                previous = part
        self.right = x

    def place_columns(self):
        by_name = {part["name"]: part for part in self.parts}
        order = [name for column in COLUMNS[self.name] for name in column if name]
        if sorted(order) != sorted(by_name):
            raise ValueError(f"{self.name}: the columns list {sorted(order)}, the netlist {sorted(by_name)}")
        self.parts = [by_name[name] for name in order]
        x = MARGIN
        for column in COLUMNS[self.name]:
            x += max(self.put(by_name[name], x) for name in column if name) + DEVICE_GAP
        self.right = x

    def stacks_on(self, previous, part):
        """An inverter's NMOS follows its PMOS and is drawn under it."""
        return (self.name in STACKED and previous is not None and previous["kind"] == "pmos" and part["kind"] == "nmos"
                and previous["g"] == part["g"] and previous["d"] == part["d"])

    def access_points(self):
        """Where wires from outside the leaf meet its port tracks (x in the leaf, nm)."""
        first_gate = lambda port: min(part["gate_x"] for part in self.parts if part["g"] == port)
        access = {port: first_gate(port) for port in self.ports if port in INPUTS and port in self.pins}
        if "out" in self.ports:
            # the run to the core leaves from the left end of the out track
            access["out"] = min(self.pins["out"]) - 450
        if "out_p" in self.ports:
            # the chain to the next cell: out and in of one rail share a Metal3 column, at the out pin
            # nearest the input gate
            for side in ("p", "n"):
                gate = access[f"in_{side}"]
                column = min(self.pins[f"out_{side}"], key=lambda x: abs(x - gate))
                access[f"in_{side}"] = access[f"out_{side}"] = column
            # reset and bias straps at the right end, clear of the supply stacks
            for index, port in enumerate(("rst", "vbn", "vbp")):
                access[port] = self.width - 2300 + 700 * index
        return access

    def assign_tracks(self):
        if self.name in SLOTS:
            self.assign_slots()
            return
        first = [port for port in self.ports if port.startswith("in") or port.startswith("d_") or port == "clk"]
        last = [port for port in self.ports if port.startswith("out")]
        middle = [port for port in self.ports if port not in first + last and port not in ("vdd", "vss")]
        order = first + middle
        self.track_of = {net: index for index, net in enumerate(order)}
        self.spans = {net: self.port_span(net) for net in order + last}
        lanes = []
        first_inner = TRACK_ORDER.get(self.name, [])
        inner = sorted((net for net in self.pins if net not in self.spans),
                       key=lambda net: (first_inner.index(net) if net in first_inner else len(first_inner), min(self.pins[net])))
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

    def port_span(self, net):
        xs = self.pins.get(net, []) + ([self.access[net]] if net in self.access else [])
        start, end = min(xs) - 150, max(xs) + 150
        # a port track holds at least the minimum Metal2 area
        grow = max(0, MIN_TRACK - (end - start)) // 2
        return start - grow, end + grow

    def assign_slots(self):
        slots = SLOTS[self.name]
        nets = [port for port in self.ports if port not in ("vdd", "vss")] + [net for net in self.pins if net not in self.ports]
        missing = [net for net in nets if net not in slots]
        if missing:
            raise ValueError(f"{self.name}: no track slot for {', '.join(missing)}")
        self.spans = {net: self.port_span(net) for net in nets}
        self.track_of = {net: slots[net] for net in nets}
        for net in nets:
            for other in nets:
                if net < other and slots[net] == slots[other]:
                    (a0, a1), (b0, b1) = self.spans[net], self.spans[other]
                    if a0 < b1 + 300 and b0 < a1 + 300:
                        raise ValueError(f"{self.name}: {net} and {other} overlap on slot {slots[net]}")
        self.tracks = max(self.track_of.values()) + 1

    def heights(self):
        active = lambda kind: [part["shape"]["active"] for part in self.parts if part["kind"] == kind]
        return (max((box[3] - box[1] for box in active("nmos")), default=0),
                max((box[3] - box[1] for box in active("pmos")), default=0))

    def draw(self, template, cells):
        drawing = Drawing(self.name)
        width, height = self.width, template.height
        self.drawing = drawing
        draw_rails(drawing, width, template)
        self.vias = {}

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
        # the stubs of a stacked pair overlap on Metal1 and share one cut
        if any(0 < abs(x - other) < 400 for other in self.vias.setdefault(net, set())):
            return
        self.vias[net].add(x)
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
        self.height = self.p_bottom + self.p_height + 300 + RAIL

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


# the array

# supply stacks stay this far from the Metal3 and Metal5 columns that cross the rails (nm)
KEEP_OUT = 700
# Metal4 levels over the PMOS row (nm from its lower edge). The jog from a cell's output to its tap buffer
# lies over the output's own track, in line and replica rows alike. A run from a tap buffer to the core that is shorter
# than the longest first turns back on the level above the jogs and climbs to its own level on Metal3,
# so that the data and clock taps reach the core through the same length of wire. The clock run lies
# between the data runs, so that both couple to it alike.
OUT_LEVEL = -250
RUN_LEVELS = {"d_n": 650, "clk": 1100, "d_p": 1550}
# top metal straps over 5 um wide need 5 um to their neighbours (TM2.bR)
STRAP_SPACE = 5000
NARROW_STRAP = 4900
NARROW_SPACE = 2000
MIN_STRAP = 2100
CELL_STRAP = 2500
BAR_REACH = 2000
ENTRY = 21000


class Array:
    """The column: replica rows, the supply entry, the head tile, 48 tiles and the tail tile."""

    def __init__(self, leaves, template):
        self.leaves, self.template = leaves, template
        self.drawing = Drawing("array")
        self.cell_width = leaves["delay_cell"].width
        self.tap_width = leaves["tap_buffer"].width

        # tap buffers of the slow p and n outputs, slow cell, tap buffer of the fast p output, fast cell, core
        self.tap_x = {"d_p": 0, "d_n": self.tap_width}
        self.slow_x = 2 * self.tap_width
        self.tap_x["clk"] = self.slow_x + self.cell_width
        self.fast_x = self.tap_x["clk"] + self.tap_width
        self.core_x = self.fast_x + self.cell_width
        self.width = self.core_x + leaves["arbiter_core"].width
        self.pitch = template.height + ROW_GAP
        self.replica_rows = 12
        self.entry_y = self.replica_rows * self.pitch
        self.line_y = self.entry_y + ENTRY
        self.rows = []
        self.straps = []
        self.cuts_in = {}
        self.top = self.line_y + (STAGES + 2) * self.pitch - ROW_GAP

        self.chain_x = {side: leaves["delay_cell"].access[f"out_{side}"] for side in ("p", "n")}
        self.jog = {side: leaves["delay_cell"].track_y(template, f"out_{side}") - template.p_bottom for side in ("p", "n")}
        self.strap_x = {net: leaves["delay_cell"].access[net] for net in ("rst", "vbn", "vbp")}
        tap = leaves["tap_buffer"]
        self.sources = {"d_p": (self.slow_x, "p"), "d_n": (self.slow_x, "n"), "clk": (self.fast_x, "p")}
        self.tap_in = {port: x + tap.access["in"] for port, x in self.tap_x.items()}
        self.tap_out = {port: x + tap.access["out"] for port, x in self.tap_x.items()}
        self.run_end = {port: self.core_x + max(leaves[name].access[port] for name in ("arbiter_core", "arbiter_load"))
                        for port in RUN_LEVELS}
        longest = max(self.run_end[port] - self.tap_out[port] for port in RUN_LEVELS)
        self.turn = {port: self.tap_out[port] - (longest - (self.run_end[port] - self.tap_out[port])) // 2
                     for port in RUN_LEVELS}
        self.check_levels()

    def check_levels(self):
        """The jogs clear the out tracks, the turns cross no other run, and the runs stay off the rails."""
        template, leaf = self.template, self.leaves["delay_cell"]
        if template.p_bottom + max(RUN_LEVELS.values()) + 145 > template.height - RAIL - 300:
            raise ValueError("the top run reaches the vdd rail's stacks")
        turned = sorted((self.turn[port], self.tap_out[port], port) for port in RUN_LEVELS if self.turn[port] < self.tap_out[port] - 300)
        for (_, end, port), (start, _, other) in zip(turned, turned[1:]):
            if end + 600 > start:
                raise ValueError(f"the turned runs of {port} and {other} overlap")
        columns = [cell_x + x for cell_x in (self.slow_x, self.fast_x) for x in [*self.chain_x.values(), *self.strap_x.values()]]
        columns += [*self.tap_in.values(), *self.tap_out.values()]
        for turn, _, port in turned:
            if any(abs(turn - x) < 600 for x in columns):
                raise ValueError(f"the turn of {port} meets a Metal3 column")
        for side, level in self.jog.items():
            if abs(level - OUT_LEVEL) < 450:
                raise ValueError(f"the {side} jog lies on the turned runs")

    def y_of_row(self, index, replica):
        return index * self.pitch if replica else self.line_y + index * self.pitch

    def track(self, leaf, net, x, y):
        return x, y + self.leaves[leaf].track_y(self.template, net)

    def build(self):
        for row in range(self.replica_rows):
            self.replica_row(row)
        self.line_row(0, "head")
        for stage in range(1, STAGES + 1):
            self.line_row(stage, "tile")
        self.line_row(STAGES + 1, "tail")
        self.bias_straps()
        self.supply()
        return self.drawing.cell

    # rows

    def cells_of_row(self, y, slow, fast, core):
        """Place the cells of one row with a tap buffer beside each tapped output, and in a line row the core
        or its dummy load, reached from the tap buffers on Metal4."""
        drawing, template = self.drawing, self.template
        tap = self.leaves["tap_buffer"]
        present = {"d_p": slow, "d_n": slow, "clk": fast}
        if slow:
            drawing.place(self.leaves["delay_cell"].drawing.cell, self.slow_x, y)
        if fast:
            drawing.place(self.leaves["delay_cell"].drawing.cell, self.fast_x, y)
        for port, (cell_x, side) in self.sources.items():
            if not present[port]:
                continue
            drawing.place(tap.drawing.cell, self.tap_x[port], y)
            self.wire(y + template.p_bottom + self.jog[side], cell_x + self.chain_x[side], self.tap_in[port],
                      y + tap.track_y(template, "in"))
        if core:
            drawing.place(self.leaves[core].drawing.cell, self.core_x, y)
            for port, level in RUN_LEVELS.items():
                out_x, turn, end = self.tap_out[port], self.turn[port], self.run_end[port]
                out_y = y + tap.track_y(template, "out")
                top = y + template.p_bottom + level
                if turn < out_x - 300:
                    low = y + template.p_bottom + OUT_LEVEL
                    self.wire(low, turn, out_x, out_y)
                    drawing.via(VIA3, turn, top, "v", "h")
                    drawing.rect(METAL3, turn - 100, low - 145, turn + 100, top + 145)
                    drawing.rect(METAL4, turn - 145, top - 100, end + 145, top + 100)
                else:
                    self.wire(top, end, out_x, out_y, reach=end)
                input_x = self.core_x + self.leaves[core].access[port]
                drawing.via(VIA3, input_x, top, "v", "h")
                _, input_y = self.track(core, port, input_x, y)
                drawing.via(VIA2, input_x, input_y, "h", "v")
                drawing.rect(METAL3, input_x - 100, input_y - 145, input_x + 100, top + 145)
        start = 0 if slow else self.tap_x["clk"]
        end = self.core_x + self.leaves[core].width if core else self.fast_x + self.cell_width
        self.rows.append({"y": y, "slow": slow, "fast": fast, "start": start, "end": end})

    def wire(self, level, far_x, pin_x, pin_y, reach=None):
        """Metal4 at one level from far_x to a Metal3 drop at pin_x onto a Metal2 track at pin_y."""
        drawing = self.drawing
        left, right = min(far_x, pin_x), max(far_x, reach or pin_x)
        drawing.rect(METAL4, left - 145, level - 100, right + 145, level + 100)
        drawing.via(VIA3, far_x, level, "v", "h")
        drawing.via(VIA3, pin_x, level, "v", "h")
        drawing.via(VIA2, pin_x, pin_y, "h", "v")
        drawing.rect(METAL3, pin_x - 100, min(pin_y, level) - 145, pin_x + 100, max(pin_y, level) + 145)

    def chain(self, cell_x, y_from, y_to):
        """Metal3 from a cell's out tracks in one row to the next cell's in tracks in the row above."""
        leaf = self.leaves["delay_cell"]
        for side in ("p", "n"):
            x = cell_x + self.chain_x[side]
            low = y_from + leaf.track_y(self.template, f"out_{side}")
            high = y_to + leaf.track_y(self.template, f"in_{side}")
            self.drawing.via(VIA2, x, low, "h", "v")
            self.drawing.via(VIA2, x, high, "h", "v")
            self.drawing.rect(METAL3, x - 100, low - 145, x + 100, high + 145)

    def out_via(self, cell_x, y):
        """The out tracks of a cell that drives no cell above still reach their jogs."""
        leaf = self.leaves["delay_cell"]
        for side in ("p", "n"):
            x = cell_x + self.chain_x[side]
            low = y + leaf.track_y(self.template, f"out_{side}")
            self.drawing.via(VIA2, x, low, "h", "v")
            # long enough for the minimum Metal3 area
            self.drawing.rect(METAL3, x - 100, low - 145, x + 100, max(low + 800, y + self.template.p_bottom + max(self.jog.values()) + 545))

    def replica_row(self, row):
        """Row r holds fast replica cell r and slow replica cell r - 1, each with the taps of its outputs."""
        y = self.y_of_row(row, True)
        slow = 1 <= row <= 10
        self.cells_of_row(y, slow, True, None)
        leaf = self.leaves["delay_cell"]
        for present, cell_x, last in ((slow, self.slow_x, row == 10), (True, self.fast_x, row == 11)):
            if not present:
                continue
            if last:
                self.out_via(cell_x, y)
            else:
                self.chain(cell_x, y, y + self.pitch)
            # replica cells are never reset: rst goes to the vss rail
            x = cell_x + self.strap_x["rst"]
            level = y + leaf.track_y(self.template, "rst")
            self.drawing.via(VIA2, x, level, "h", "v")
            self.drawing.via(VIA2, x, y + RAIL // 2, "h", "v")
            self.drawing.rect(METAL3, x - 100, y + RAIL // 2, x + 100, level)
        tap = self.leaves["tap_buffer"]
        outputs = {("slow", 1): "rep_s_ref", ("slow", 9): "rep_s_dly", ("fast", 0): "rep_f_ref", ("fast", 10): "rep_f_dly"}
        for (line, at), name in outputs.items():
            if at == row:
                x = self.tap_x["d_p" if line == "slow" else "clk"]
                self.drawing.label(METAL2, name, x + tap.spans["out"][1] - 300, y + tap.track_y(self.template, "out"))
        if row in (0, 1):
            prefix, cell_x = ("rep_f", self.fast_x) if row == 0 else ("rep_s", self.slow_x)
            for side in ("p", "n"):
                self.drawing.label(METAL2, f"{prefix}_in_{side}", cell_x + leaf.spans[f"in_{side}"][0] + 300,
                                   y + leaf.track_y(self.template, f"in_{side}"))

    def line_row(self, index, kind):
        y = self.y_of_row(index, False)
        self.cells_of_row(y, True, True, "arbiter_core" if kind == "tile" else "arbiter_load")
        leaf = self.leaves["delay_cell"]
        for cell_x in (self.slow_x, self.fast_x):
            if kind == "tail":
                self.out_via(cell_x, y)
            else:
                self.chain(cell_x, y, y + self.pitch)
        if kind == "head":
            for cell_x, name in ((self.slow_x, "start"), (self.fast_x, "stop")):
                for side in ("p", "n"):
                    self.drawing.label(METAL2, f"{name}_{side}", cell_x + leaf.spans[f"in_{side}"][0] + 300,
                                       y + leaf.track_y(self.template, f"in_{side}"))
        if kind == "tile":
            core = self.leaves["arbiter_core"]
            self.drawing.label(METAL2, f"therm{index - 1}", self.core_x + core.spans["q"][0] + 300,
                               y + core.track_y(self.template, "q"))
        if kind == "tail":
            self.drawing.label(METAL2, "done", self.fast_x + leaf.spans["out_p"][1] - 300,
                               y + leaf.track_y(self.template, "out_p"))

    # straps

    def bias_straps(self):
        """Metal5 straps over each column of cells; reset reaches only the line rows."""
        drawing, leaf = self.drawing, self.leaves["delay_cell"]
        top = self.top
        for cell_x, suffix in ((self.slow_x, "s"), (self.fast_x, "f")):
            for net in ("vbn", "vbp", "rst"):
                x = cell_x + self.strap_x[net]
                bottom = self.line_y if net == "rst" else 0
                drawing.rect(METAL5, x - STRAP_WIDTH // 2 + 50, bottom, x + STRAP_WIDTH // 2 - 50, top + 1500)
                self.straps.append({"net": f"{net}_{suffix}" if net != "rst" else "rst", "layer": METAL5,
                                    "width": STRAP_WIDTH - 100, "length": top + 1500 - bottom})
                for row in self.rows:
                    present = row["slow"] if cell_x == self.slow_x else row["fast"]
                    if not present or (net == "rst" and row["y"] < self.line_y):
                        continue
                    level = row["y"] + leaf.track_y(self.template, net)
                    drawing.via(VIA2, x, level, "h", "v")
                    drawing.via(VIA3, x, level, "v", "h")
                    drawing.via(VIA4, x, level, "h", "v")
                    drawing.rect(METAL3, x - 100, level - 400, x + 100, level + 400)
                    drawing.rect(METAL4, x - 400, level - 100, x + 400, level + 100)
                if net != "rst":
                    drawing.label(METAL5, f"{net}_{suffix}", x, top + 1000)

        # the two reset straps meet above the tail
        left, right = self.slow_x + self.strap_x["rst"], self.fast_x + self.strap_x["rst"]
        drawing.rect(METAL4, left - 145, top + 1000 - 100, right + 145, top + 1000 + 100)
        drawing.via(VIA4, left, top + 1000, "h", "v")
        drawing.via(VIA4, right, top + 1000, "h", "v")
        drawing.label(METAL5, "rst", left, top + 500)

    def supply_regions(self):
        """Rail stretches (x, nm) that take supply cut arrays, clear of the columns that cross the rails."""
        crossing = [self.chain_x["p"], self.chain_x["n"], *self.strap_x.values()]
        regions = []
        for cell_x in (self.slow_x, self.fast_x):
            edges = sorted(cell_x + x for x in crossing)
            bounds = [cell_x + 300] + [edge for x in edges for edge in (x - KEEP_OUT, x + KEEP_OUT)] + [cell_x + self.cell_width - 300]
            regions += [(bounds[i], bounds[i + 1]) for i in range(0, len(bounds), 2) if bounds[i + 1] - bounds[i] >= 3000]
        # the tap buffers' wires stay below the rails
        regions.append((300, 2 * self.tap_width - 300))
        regions.append((self.tap_x["clk"] + 300, self.tap_x["clk"] + self.tap_width - 300))
        core = self.leaves["arbiter_core"]
        regions.append((self.core_x + max(core.access.values()) + KEEP_OUT, self.core_x + core.tie_x - KEEP_OUT))
        return sorted(regions)

    def strap_columns(self):
        """Supply strap x ranges (nm), vdd and vss by turns, inside the supply regions."""
        columns = []
        regions = self.supply_regions()
        for start, end in regions:
            if end <= self.core_x:
                # narrow straps over the cells, close together and so close to every device, vdd and vss by
                # turns along the whole row
                x = max(start, columns[-1][2] + NARROW_SPACE) if columns else start
                while end - x >= MIN_STRAP:
                    rest = end - x
                    if rest < 2 * MIN_STRAP + NARROW_SPACE:
                        width = min(rest, NARROW_STRAP)
                    else:
                        # a pair is kept narrow so that both nets reach every cell
                        width = min(max(MIN_STRAP, (rest - NARROW_SPACE) // 2), CELL_STRAP)
                    width = snap(width, 10)
                    net = "vss" if columns and columns[-1][0] == "vdd" else "vdd"
                    columns.append([net, x, x + width])
                    x += width + NARROW_SPACE
                continue
            count = max(2, 2 * round((end - start) / 40000))
            width = (end - start - (count - 1) * STRAP_SPACE) // count
            for index in range(count):
                x0 = snap(start + index * (width + STRAP_SPACE))
                columns.append(["vdd" if index % 2 == 0 else "vss", x0, snap(x0 + width)])

        # a strap wider than the narrow limit keeps the wide-line space to every neighbour
        for left, right in zip(columns, columns[1:]):
            wide = max(left[2] - left[1], right[2] - right[1]) > NARROW_STRAP
            short = (STRAP_SPACE if wide else NARROW_SPACE) - (right[1] - left[2])
            if short > 0:
                left[2] -= snap(short // 2 + 5)
                right[1] += snap(short // 2 + 5)
        return [tuple(column) for column in columns if column[2] - column[1] >= MIN_STRAP]

    def supply(self):
        """Topmetal straps from the entry: the line's up through the tiles, the replicas' down through their own rows."""
        drawing = self.drawing
        vdd_bus = (self.entry_y + 3000, self.entry_y + 9000)
        vss_bus = (self.entry_y + 11000, self.entry_y + 17000)
        self.buses = {"vdd": vdd_bus, "vss": vss_bus}
        for low, high in (vdd_bus, vss_bus):
            drawing.rect(TOPMETAL1, 0, low, self.width, high)
        # the line's straps also reach a second pair of buses above the tail, the replicas' a pair below
        # the first replica row
        far_buses = {"vdd": (self.top + 4000, self.top + 10000), "vss": (self.top + 12000, self.top + 18000)}
        low_buses = {"vdd": (-12500, -6500), "vss": (-20500, -14500)}
        for net in ("vdd", "vss"):
            for low, high in (self.buses[net], far_buses[net], low_buses[net]):
                drawing.rect(TOPMETAL1, 0, low, self.width, high)
                drawing.label(TOPMETAL1, net, 2000, (low + high) // 2)
        columns = self.strap_columns()
        for net, x0, x1 in columns:
            bus, far, below = self.buses[net], far_buses[net], low_buses[net]
            for bar in (bus, far, below):
                drawing.cuts(TOPVIA2, x0, bar[0], x1, bar[1])
            # Topmetal1 joins its own buses and keeps clear of the others
            line = {"side": "line", TOPMETAL2: (bus[0], far[1]),
                    TOPMETAL1: (vss_bus[1], self.top + 1500) if net == "vss" else (self.line_y - 2000, far[1])}
            replica = {"side": "replica", TOPMETAL2: (below[0], bus[1]),
                       TOPMETAL1: (below[0], vdd_bus[0]) if net == "vdd" else (-4500, self.entry_y + 1000)}
            for strap in (line, replica):
                for layer in (TOPMETAL2, TOPMETAL1):
                    drawing.rect(layer, x0, strap[layer][0], x1, strap[layer][1])
                # every strap runs between its two buses
                reach = far[0] - bus[1] if strap["side"] == "line" else bus[0] - below[1]
                self.straps.append({"net": net, "side": strap["side"], "layers": ["TopMetal2", "TopMetal1"],
                                    "width": x1 - x0, "length": reach, "x0": x0, "x1": x1, "ends": 2,
                                    "ohms": reach / (x1 - x0) / (1 / SHEET[TOPMETAL2] + 1 / SHEET[TOPMETAL1])})
        self.stacks = []
        for row in self.rows:
            side = "replica" if row["y"] < self.entry_y else "line"
            for net in ("vdd", "vss"):
                rail = row["y"] + (self.template.height - RAIL if net == "vdd" else 0)
                for group in self.supply_groups():
                    stretches = [(max(start, row["start"] + 300), min(end, row["end"] - 300)) for start, end in group]
                    stretches = [(start, end) for start, end in stretches if end - start >= 2000]
                    if not stretches:
                        continue
                    low, high = stretches[0][0], stretches[-1][1]
                    straps = [(max(x0, low), min(x1, high)) for name, x0, x1 in columns if name == net]
                    straps = [(x0, x1) for x0, x1 in straps if x1 - x0 >= 2000]
                    if straps:
                        self.stacks.append(self.stack(net, side, row, stretches, straps, rail))

    def supply_groups(self):
        """The supply regions, those over one delay cell in a group, since one Metal5 bar joins them
        across the cell's Metal3 chain columns."""
        groups = []
        for start, end in self.supply_regions():
            inside = [cell_x for cell_x in (self.slow_x, self.fast_x) if cell_x <= start and end <= cell_x + self.cell_width]
            if groups and inside and groups[-1][1] == inside[0]:
                groups[-1][0].append((start, end))
            else:
                groups.append(([(start, end)], inside[0] if inside else None))
        return [stretches for stretches, _ in groups]

    def stack(self, net, side, row, stretches, straps, rail):
        """Cuts from a row's Metal2 rail to a Metal5 bar along each stretch, one bar over them all, and
        top vias up to the straps above it; the resistance includes the bar from the farthest stretch end
        to the nearest strap."""
        drawing = self.drawing
        size, space = CUT_RULES[VIA1][0], ARRAY_SPACE[VIA1]
        start, end = stretches[0][0], stretches[-1][1]
        # the leaves' rail cuts run under the whole bar, chain columns included
        counts = {VIA1: (RAIL - 200 + space) // (size + space) * ((end - start) // (size + space))}
        for cut in (VIA2, VIA3, VIA4):
            counts[cut] = sum(drawing.cuts(cut, x0, rail, x1, rail + RAIL) for x0, x1 in stretches)
        # the bar reaches into the row, clear of the next row's rail, for more top vias
        low, high = (rail, rail + RAIL + BAR_REACH) if net == "vss" else (rail - BAR_REACH, rail + RAIL)
        drawing.rect(METAL5, start, low, end, high)
        counts[TOPVIA1] = sum(drawing.cuts(TOPVIA1, x0, low - 100, x1, high + 100) for x0, x1 in straps)
        counts[TOPVIA2] = sum(drawing.cuts(TOPVIA2, x0, low - 3000, x1, high + 3000) for x0, x1 in straps)
        ends = [x for stretch in stretches for x in stretch]
        far = max(min(abs(x - x0) if x < x0 else abs(x - x1) if x > x1 else 0 for x0, x1 in straps) for x in ends)
        ohms = sum(CUT_OHMS[cut] / count for cut, count in counts.items()) + SHEET[METAL5] * far / (high - low)
        return {"net": net, "side": side, "y": row["y"], "x0": start, "x1": end, "ohms": ohms,
                "cuts": {f"{cut[0]}/{cut[1]}": count for cut, count in counts.items()}}

    def report(self):
        """Strap resistances from the drawn geometry, and the network that the drop calculation reads."""
        lines = []
        for strap in self.straps:
            if "ohms" not in strap:
                strap["ohms"] = SHEET[strap["layer"]] * strap["length"] / strap["width"]
                strap["layers"] = ["Metal5"]
            lines.append(f"strap {strap['net']:<7} {strap.get('side', 'bias'):<8} {'+'.join(strap['layers']):<20} "
                         f"{strap['width'] / 1000:7.2f} um x {strap['length'] / 1000:7.1f} um  {strap['ohms']:8.4f} ohm")
        supply = {}
        for net in ("vdd", "vss"):
            for side in ("line", "replica"):
                parallel = [strap for strap in self.straps if strap["net"] == net and strap.get("side") == side]
                conductance = sum(1 / strap["ohms"] for strap in parallel)
                stacks = [stack for stack in self.stacks if stack["net"] == net and stack["side"] == side]
                rows = {}
                for stack in stacks:
                    rows[stack["y"]] = rows.get(stack["y"], 0) + 1 / stack["ohms"]
                # fed from both ends, a strap's worst point is its middle, a quarter of its end-to-end resistance
                ends = parallel[0]["ends"]
                supply[f"{net}_{side}"] = {
                    "strap_ohms": 1 / conductance / ends ** 2,
                    "row_stack_ohms": 1 / min(rows.values()),
                    "stack_ohms": self.cell_stack_ohms(stacks),
                    "rail_ohms": self.rail_ohms(net),
                }
                lines.append(f"{net} {side}: {len(parallel)} straps in parallel {1 / conductance:.4f} ohm "
                             f"({1 / conductance / ends ** 2:.4f} ohm to the worst row), "
                             f"{len(stacks)} stacks, worst cell stack {supply[f'{net}_{side}']['stack_ohms']:.3f} ohm, "
                             f"rail to the far end of a cell {supply[f'{net}_{side}']['rail_ohms']:.3f} ohm")
        (x0, y0), (x1, y1) = self.drawing.cell.bounding_box()
        figures = {"width_um": x1 - x0, "height_um": y1 - y0, "replica_cells": sum(row["slow"] + row["fast"] for row in self.rows if row["y"] < self.entry_y), "line_rows": STAGES + 2}
        return lines, {"figures": figures, "supply": supply, "straps": self.straps, "stacks": self.stacks}

    def cell_stack_ohms(self, stacks):
        """The stacks under one delay cell in parallel, for the cell column and row where they are weakest."""
        cells = {}
        for stack in stacks:
            for cell_x in (self.slow_x, self.fast_x):
                if cell_x <= stack["x0"] and stack["x1"] <= cell_x + self.cell_width:
                    key = (stack["y"], cell_x)
                    cells[key] = cells.get(key, 0) + 1 / stack["ohms"]
        return 1 / min(cells.values())

    def rail_ohms(self, net):
        """Metal1 and Metal2 rail from the nearest cut stretch to the farthest point of a delay cell."""
        stretches = [(x0, x1) for x0, x1 in self.supply_regions() if x1 <= self.slow_x + self.cell_width]
        far = 0
        for x in range(self.slow_x, self.slow_x + self.cell_width + 1, 100):
            far = max(far, min(0 if x0 <= x <= x1 else min(abs(x - x0), abs(x - x1)) for x0, x1 in stretches))
        sheet = 1 / (1 / SHEET[METAL1] + 1 / SHEET[METAL2])
        return sheet * far / RAIL


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pcells", nargs=2, metavar=("OUT", "REQUEST"), help=argparse.SUPPRESS)
    parser.add_argument("--leaf", help="write one leaf alone, with its ports labelled")
    parser.add_argument("--out", default=str(BUILD / "array.gds"))
    parser.add_argument("--png", help="also draw a picture of the array")
    parser.add_argument("--render", nargs=2, metavar=("GDS", "PNG"), help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.pcells:
        generate_pcells(args.pcells[0], json.loads(Path(args.pcells[1]).read_text()))
        return
    if args.render:
        render(*args.render)
        return
    import gdstk

    names = ["array", "tile", "end_tile", "replica_slow", "replica_fast"] + LEAVES
    table = subckts([CIRCUITS / f"{name}.spice" for name in names])
    leaves, template, cells = leaf_cells(table)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    if args.leaf:
        leaves[args.leaf].label_ports(leaves[args.leaf].drawing, template)
        top = leaves[args.leaf].drawing.cell
    else:
        array = Array(leaves, template)
        top = array.build()
    library.add(top, *top.dependencies(True))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    if args.leaf:
        print(f"{args.leaf}: {leaves[args.leaf].width / 1000:.2f} x {template.height / 1000:.2f} um")
        return
    lines, network = array.report()
    (BUILD / "supply.json").write_text(json.dumps(network, indent=1))
    print("\n".join(lines))
    figures = network["figures"]
    print(f"array: {figures['width_um']:.2f} x {figures['height_um']:.2f} um, "
          f"{figures['width_um'] * figures['height_um']:.0f} um2")
    if args.png:
        klayout_python("--render", args.out, args.png)


if __name__ == "__main__":
    main()
