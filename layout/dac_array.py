"""Draws the dac_array cell into build/layout/dac_array.gds."""

import importlib.util
import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("KLAYOUT_PATH", Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"))
sys.path[:0] = [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/layout/dac_array.gds"

# capacitor sizes come from the script that types out the schematic
_spec = importlib.util.spec_from_file_location("dac_array_schematic", ROOT / "cells/dac_array.py")
schematic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(schematic)


def on_grid(microns):
    return round(microns * 1000 / 5) * 5


def middle(length):
    return length // 2 // 5 * 5


LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal4": (50, 25), "TopMetal1": (126, 25)}

# all lengths in nm; columns sit wider apart than rows, for the TopMetal1 shields between them
PITCH_X = 18000
PITCH_Y = 15500
UNIT = on_grid(schematic.UNIT_SIDE)
COLUMNS = 16
ROWS = 8
MIRROR = (ROWS - 1) * PITCH_Y + UNIT
TRIM = on_grid(schematic.TRIM_SIDE)
BRIDGE = on_grid(schematic.mim_side(schematic.BRIDGE_FF))
TERMINATION = {plate: on_grid(schematic.mim_side(units * schematic.UNIT_FF))
               for plate, (_, units) in schematic.PLATES.items() if units < 1}

# P-frame columns, mirrored about the middle row for side N
NETS = {"P": {"TOP": (2, 6, 9, 13), "X": (0, 4, 11, 15)}, "N": {"TOP": (3, 7, 8, 12), "X": (1, 5, 10, 14)}}

# plates of the left-half columns by row; the right half is the point mirror, where 5 becomes 10
# and 0 becomes a dummy
HALF = {
    "TOP": {"outer": (9, 9, 8, 9, 9, 8, 9, 9), "inner": (9, 8, 7, 5, 6, 7, 8, 9)},
    "X": {"outer": (4, 4, 3, 4, 4, 3, 4, 4), "inner": (4, 3, 2, 0, 1, 2, 3, 4)},
}
MIRRORED = {5: 10, 0: None}

TRACK_X = 1000
TRACK_STEP = 1600
TRACK_WIDTH = 500
STACK_Y = -300

TOP_BUS_Y = -23000
BRIDGE_TOP = -32500
X_BUS_Y = -46500
BUS_WIDTH = 2000
STRAP = (3500, 6500)
PLATE_BUS_Y = -52000
PLATE_BUS_STEP = 1400
PLATE_BUS_WIDTH = 600
LEFT = -24000
SPINE = (-30000, -26000)
VCMT_TRUNK = (-34500, -34000)
PERIPHERY_TOP = -81000
X_BAR = (-78000, -75000)
X_SPUR = (-16000, -13000)
SWITCH_Y = -97000
GROUP_GAP = 2000


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("dac_array")
        self.shapes = {name: db.Region() for name in LAYERS}
        self.labels = []
        self.cells = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            variant = self.layout.create_cell(name, "SG13_dev", dict(params))
            if variant is None:
                raise RuntimeError(f"the kit has no PCell {name}")
            index = self.layout.convert_cell_to_static(variant.cell_index())
            self.cells[key] = index
        return self.cells[key]

    def place(self, cell, x, y, frame):
        self.top.insert(db.CellInstArray(cell, frame * db.Trans(x, y)))

    def box(self, layer, x1, y1, x2, y2, frame=db.Trans()):
        self.shapes[layer].insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(frame))

    def square(self, layer, x, y, side, frame=db.Trans()):
        half = side // 2
        self.box(layer, x - half, y - half, x + side - half, y + side - half, frame)

    def label(self, layer, text, x, y, frame=db.Trans()):
        point = frame * db.Point(x, y)
        self.labels.append((layer, text, point))

    def write(self):
        for name, region in self.shapes.items():
            index = self.layout.layer(*LAYERS[name])
            self.top.shapes(index).insert(region.merged())
        for layer, text, point in self.labels:
            index = self.layout.layer(*TEXT[layer])
            self.top.shapes(index).insert(db.Text(text, db.Trans(point.x, point.y)))
        OUTPUT.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(OUTPUT), options)


def frame_of(side):
    return db.Trans() if side == "P" else db.Trans(db.Trans.M0, 0, MIRROR)


def plate_at(face, column, row):
    """Plate of a P-frame slot, or None for a dummy."""
    columns = NETS["P"][face] if column in NETS["P"][face] else NETS["N"][face]
    outer, inner, inner_right, outer_right = columns
    if column in (outer, inner):
        return HALF[face]["outer" if column == outer else "inner"][row]
    plate = HALF[face]["inner" if column == inner_right else "outer"][ROWS - 1 - row]
    return MIRRORED.get(plate, plate)


def via_stack(drawing, x, y, low, high, frame):
    """Square pads and one via on every metal from low to high, Metal1 to Metal5."""
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    vias = ["Via1", "Via2", "Via3", "Via4"]
    first, last = metals.index(low), metals.index(high)
    for level in range(first, last + 1):
        drawing.square(metals[level], x, y, 480, frame)
    for level in range(first, last):
        drawing.square(vias[level], x, y, 190, frame)


def draw_grid(drawing):
    """Grounded Metal5 mesh between the units and TopMetal1 shields between the columns."""
    low_x, high_x = -2 * PITCH_X + 12850, COLUMNS * PITCH_X + 15150
    low_y, high_y = -2 * PITCH_Y + 11600, ROWS * PITCH_Y + 13900
    for gap in range(-2, COLUMNS + 1):
        x = gap * PITCH_X
        drawing.box("Metal5", x + 12850, low_y, x + 15150, high_y)
        drawing.box("TopMetal1", x + 13000, -PITCH_Y - 1000, x + 15000, ROWS * PITCH_Y + UNIT + 1000)
        for gap_y in range(-1, ROWS):
            drawing.square("TopVia1", x + 14000, gap_y * PITCH_Y + 12750, 420)
        for row in range(-1, ROWS + 1):
            for dx in (-205, 205):
                for dy in (-205, 205):
                    drawing.square("Via4", x + 14000 + dx, row * PITCH_Y + 5000 + dy, 190)
    for gap in range(-2, ROWS + 1):
        y = gap * PITCH_Y
        drawing.box("Metal5", low_x, y + 11600, high_x, y + 13900)


def draw_unit(drawing, cell, column, row, frame):
    drawing.place(cell, column * PITCH_X, row * PITCH_Y, frame)


def draw_dummy(drawing, cell, column, row):
    x, y = column * PITCH_X, row * PITCH_Y
    drawing.place(cell, x, y, db.Trans())
    drawing.box("Metal5", x - 3000, y + 4000, x - 500, y + 6000)
    drawing.box("TopMetal1", x - 3100, y + 4000, x, y + 6000)


def draw_array(drawing, side, unit, tracks):
    """Units of one side in the P frame: plates, bottom-plate stacks and tracks, top-plate straps."""
    frame = frame_of(side)
    stacks = []
    for face in ("TOP", "X"):
        for column in NETS[side][face]:
            plates = [plate_at(face, column, row) for row in range(ROWS)]
            order = sorted({p for p in plates if p is not None}, reverse=True)
            x0 = column * PITCH_X
            for row, plate in enumerate(plates):
                if plate is None:
                    continue
                draw_unit(drawing, unit, column, row, frame)
                tx = x0 + TRACK_X + TRACK_STEP * order.index(plate)
                y = row * PITCH_Y + STACK_Y
                stacks.append((tx, y))
                drawing.square("Via4", tx, y, 190, frame)
                drawing.square("Metal4", tx, y, 480, frame)
                drawing.square("Via3", tx, y, 190, frame)
                for via_y in (3450, 6550):
                    drawing.square("TopVia2", x0 + 5000, row * PITCH_Y + via_y, 900, frame)
                tracks.setdefault((side, plate), []).append((tx, y))
            bus_y = TOP_BUS_Y if face == "TOP" else X_BUS_Y
            drawing.box("TopMetal2", x0 + STRAP[0], bus_y - BUS_WIDTH // 2, x0 + STRAP[1], ROWS * PITCH_Y + UNIT, frame)
            drawing.square("TopVia2", x0 + 5000, bus_y, 900, frame)
    return stacks


def draw_plate_buses(drawing, side, tracks):
    """Metal3 tracks down to one Metal2 bus for every plate."""
    frame = frame_of(side)
    for plate in range(14):
        points = tracks.get((side, plate), [])
        if not points:
            raise RuntimeError(f"plate {side}{plate} has no units")
        bus_y = PLATE_BUS_Y - PLATE_BUS_STEP * plate
        right = max(x for x, _ in points) + 1000
        drawing.box("Metal2", LEFT, bus_y - PLATE_BUS_WIDTH // 2, right, bus_y + PLATE_BUS_WIDTH // 2, frame)
        drawing.label("Metal2", f"B{side}{plate}", LEFT + 300, bus_y, frame)
        columns = {}
        for x, y in points:
            columns.setdefault(x, []).append(y)
        for x, ys in columns.items():
            if max(ys) > bus_y:
                near, far = bus_y - 300, max(ys) + 300
            else:
                near, far = bus_y + 300, min(ys) - 300
            drawing.box("Metal3", x - TRACK_WIDTH // 2, near, x + TRACK_WIDTH // 2, far, frame)
            drawing.square("Via2", x, bus_y, 190, frame)


def draw_top_buses(drawing, side):
    """Top-plate and bridge-node buses, with the bridge between them off the end of the top-plate bus."""
    frame = frame_of(side)
    top_columns, x_columns = NETS[side]["TOP"], NETS[side]["X"]
    top_right = max(top_columns) * PITCH_X + STRAP[1]
    x_right = max(x_columns) * PITCH_X + STRAP[1]
    pad = (min(top_columns) * PITCH_X + STRAP[0] - 12500, min(top_columns) * PITCH_X + STRAP[0] - 10000)
    drawing.box("TopMetal1", pad[0], TOP_BUS_Y - BUS_WIDTH // 2, top_right, TOP_BUS_Y + BUS_WIDTH // 2, frame)
    drawing.box("TopMetal1", X_SPUR[0], X_BUS_Y - BUS_WIDTH // 2, x_right, X_BUS_Y + BUS_WIDTH // 2, frame)
    drawing.label("TopMetal1", f"TOP{side}", top_right - 1000, TOP_BUS_Y, frame)
    drawing.label("TopMetal1", f"X{side}", x_right - 1000, X_BUS_Y, frame)
    drawing.box("TopMetal1", X_SPUR[0], X_BAR[0], X_SPUR[1], X_BUS_Y, frame)

    # the bridge island keeps 8.5 um from the top-plate bus, beyond Magic's coupling halo
    left = pad[0] - 4340 - BRIDGE
    bottom = BRIDGE_TOP - BRIDGE
    drawing.place(drawing.pcell("cmim", w=f"{BRIDGE / 1000:g}u", l=f"{BRIDGE / 1000:g}u"), left, bottom, frame)
    drawing.box("TopMetal1", left + middle(BRIDGE) - 1000, bottom + 1000, left + middle(BRIDGE) + 1000,
                X_BUS_Y + BUS_WIDTH // 2, frame)
    drawing.box("Metal5", left + BRIDGE, BRIDGE_TOP - 1500, pad[1], BRIDGE_TOP + 500, frame)
    drawing.box("Metal5", pad[0], BRIDGE_TOP - 1500, pad[1], TOP_BUS_Y - 5500, frame)
    drawing.box("TopMetal1", pad[0], TOP_BUS_Y - 7500, pad[1], TOP_BUS_Y, frame)
    drawing.square("TopVia1", (pad[0] + pad[1]) // 2, TOP_BUS_Y - 6500, 420, frame)


def free_x(used, near, low, high):
    """A track position within low to high, 1 um clear of every used track, nearest to near."""
    candidates = sorted(range(low, high + 1, 50), key=lambda x: abs(x - near))
    for x in candidates:
        if all(abs(x - other) >= 1000 for other in used):
            used.append(x)
            return x
    raise RuntimeError(f"no free track between {low} and {high}")


def draw_switch_pair(drawing, side, bit, x, frame, nmos, tap):
    """Trim switches of one bit: VSS switch, substrate tie, VCMT reset switch."""
    y = SWITCH_Y
    second = x + 2400
    for origin in (x, second):
        drawing.place(nmos, origin, y, frame)
        drawing.box("GatPoly", origin + 340, y + 480, origin + 470, y + 640, frame)
        drawing.box("GatPoly", origin + 255, y + 640, origin + 555, y + 940, frame)
        drawing.square("Cont", origin + 405, y + 790, 160, frame)
        drawing.square("Metal1", origin + 405, y + 790, 360, frame)
    drawing.label("Metal1", f"TG{side}{bit}", x + 405, y + 790, frame)
    drawing.label("Metal1", f"TR{side}{bit}", second + 405, y + 790, frame)

    drawing.place(tap, x + 1100, y - 240, frame)
    drawing.box("Metal1", x + 580, y + 50, x + 1300, y + 250, frame)
    via_stack(drawing, x + 1490, y + 150, "Metal1", "Metal4", frame)

    drawing.box("Metal1", x + 70, y - 600, x + 230, y, frame)
    drawing.box("Metal1", second + 70, y - 600, second + 230, y, frame)
    drawing.box("Metal1", x - 900, y - 600, second + 230, y - 440, frame)
    via_stack(drawing, x - 660, y - 520, "Metal1", "Metal2", frame)

    drawing.box("Metal1", second + 580, y - 1400, second + 740, y + 300, frame)
    drawing.square("Via1", second + 660, y - 1400, 190, frame)
    drawing.square("Metal1", second + 660, y - 1400, 480, frame)
    return x - 660


def draw_periphery(drawing, side, used, tracks):
    """Termination pieces, trim capacitors and their switches of one side, below its buses."""
    frame = frame_of(side)
    top = PERIPHERY_TOP

    x = 0
    for plate, size in TERMINATION.items():
        cell = drawing.pcell("cmim", w=f"{size / 1000:g}u", l=f"{size / 1000:g}u")
        drawing.place(cell, x, top - size, frame)
        stub = x + middle(size)
        drawing.box("TopMetal1", stub - 1000, top - 1000, stub + 1000, X_BAR[0], frame)
        track = free_x(used, x + size // 2, x, x + size)
        stack_y = top - size - 300
        drawing.square("Via4", track, stack_y, 190, frame)
        drawing.square("Metal4", track, stack_y, 480, frame)
        drawing.square("Via3", track, stack_y, 190, frame)
        tracks[(side, plate)] = [(track, stack_y)]
        x += size + 2600

    trim = drawing.pcell("cmim", w=f"{TRIM / 1000:g}u", l=f"{TRIM / 1000:g}u")
    nmos = drawing.pcell("nmos", w="0.3u", l="0.13u", ng="1")
    tap = drawing.pcell("ptap1", w="0.78u", l="0.78u")
    x += 2000
    for bit in range(4):
        count = 2 ** bit
        start = x
        for index in range(count):
            drawing.place(trim, x, top - TRIM, frame)
            drawing.box("TopMetal1", x + 2000, top - 600, x + 4000, X_BAR[0], frame)
            x += TRIM + 1800
        drawing.box("Metal5", start - 600, top - TRIM - 600, x - 1800 + 600, top + 600, frame)
        stack_x = draw_switch_pair(drawing, side, bit, start + 900, frame, nmos, tap)
        stack_y = top - TRIM - 300
        drawing.box("Metal2", stack_x - 240, SWITCH_Y - 520, stack_x + 240, stack_y, frame)
        via_stack(drawing, stack_x, stack_y, "Metal2", "Metal5", frame)
        right = x - 1800
        x = right + GROUP_GAP + 1200

    drawing.box("TopMetal1", X_SPUR[0], X_BAR[0], right + 1800, X_BAR[1], frame)
    drawing.box("Metal4", SPINE[0], SWITCH_Y - 150, right + 1800, SWITCH_Y + 450, frame)
    drawing.box("Metal2", VCMT_TRUNK[0], SWITCH_Y - 1700, right + 1800, SWITCH_Y - 1100, frame)
    drawing.square("Via2", (VCMT_TRUNK[0] + VCMT_TRUNK[1]) // 2, SWITCH_Y - 1400, 190, frame)
    if side == "P":
        drawing.label("Metal2", "VCMT", VCMT_TRUNK[0] + 250, SWITCH_Y - 1400, frame)


def draw_shield(drawing, stacks):
    """Metal4 stripes under the array and the buses, with a hole round every bottom-plate stack."""
    right = COLUMNS * PITCH_X + 16000
    stripes = db.Region()
    for row in range(-1, ROWS + 1):
        stripes.insert(db.Box(SPINE[0], row * PITCH_Y - 2200, right, row * PITCH_Y + 12200))
    for frame in (frame_of("P"), frame_of("N")):
        stripes.insert(db.Box(SPINE[0], -48000, right, -18800).transformed(frame))
        stripes.insert(db.Box(SPINE[0], -71500, right, -49000).transformed(frame))
    holes = db.Region()
    for x, y, frame in stacks:
        holes.insert(db.Box(x - 540, y - 540, x + 540, y + 540).transformed(frame))
    drawing.shapes["Metal4"] += stripes - holes
    low, high = db.Trans() * db.Point(0, SWITCH_Y - 150), frame_of("N") * db.Point(0, SWITCH_Y - 150)
    drawing.box("Metal4", SPINE[0], low.y, SPINE[1], high.y)
    drawing.box("Metal3", VCMT_TRUNK[0], SWITCH_Y - 1700, VCMT_TRUNK[1], MIRROR - SWITCH_Y + 1700)
    drawing.label("Metal4", "VSS", SPINE[0] + 2000, 0)


def main():
    drawing = Drawing()
    unit = drawing.pcell("cmim", w=f"{UNIT / 1000:g}u", l=f"{UNIT / 1000:g}u")

    for column in range(-1, COLUMNS + 1):
        for row in range(-1, ROWS + 1):
            if column in (-1, COLUMNS) or row in (-1, ROWS):
                draw_dummy(drawing, unit, column, row)
    for side in ("P", "N"):
        for column in NETS[side]["X"]:
            for row in range(ROWS):
                if plate_at("X", column, row) is None:
                    absolute = row if side == "P" else ROWS - 1 - row
                    draw_dummy(drawing, unit, column, absolute)
    draw_grid(drawing)

    stacks = []
    for side in ("P", "N"):
        tracks = {}
        for x, y in draw_array(drawing, side, unit, tracks):
            stacks.append((x, y, frame_of(side)))
        used = [x for points in tracks.values() for x, _ in points]
        draw_top_buses(drawing, side)
        draw_periphery(drawing, side, used, tracks)
        draw_plate_buses(drawing, side, tracks)
    draw_shield(drawing, stacks)
    drawing.write()


if __name__ == "__main__":
    main()
