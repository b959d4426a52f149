"""Unit-capacitor array rufsar_cdac: two mirrored sides of 512 MIM units inside dummy rings.

Run with $PYTHON_EXE (it needs the klayout module): writes build/rufsar_cdac.gds, and with
--png FILE also a picture of the layout.
"""

import argparse
import subprocess
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CELL = "rufsar_cdac"

# Layers (GDS layer, datatype) from the kit's sky130A.map
MET1, MET2, MET3, MET4 = (68, 20), (69, 20), (70, 20), (71, 20)
VIA1, VIA2, VIA3 = (68, 44), (69, 44), (70, 44)
CAPM = (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

BITS = 10
COLUMNS, ROWS = 16, 32
MIDDLE = range(12, 20)

# Unit pitch. Plates are 1.22 apart in x; in y each plate carries a 0.36 tab below its capm
# for the via2, and the next capm must stay 1.34 from that tab (capm.11 in Magic's rules).
PITCH_X, PITCH_Y = 2.5, 2.84
PLATE = (-0.14, -0.5, 1.14, 1.14)
TAB_CUT_Y = (-0.39, -0.19)

# The top-plate spine runs in a wider gap between the outer dummy column and column 0,
# 1.3 um from the plates on either side, so that it couples to no bottom plate.
SPINE_GAP = 2.0
SPINE_WIDTH = 0.6

# Bottom-plate buses: met1, 0.26 wide on a 0.4 pitch, slot 0 at the plate's left edge
BUS_WIDTH, BUS_PITCH = 0.26, 0.4
SHIELD_CLEARANCE = 0.3          # met2.3a: 0.28 around features beside large met2
COLLECTOR_WIDTH, COLLECTOR_PITCH = 0.3, 0.6

# C9 and C8 rows from the edge inward, the same from both ends; C7 to C0 fill rows 12 to 19
OUTER_ROWS = [9, 8, 9, 9, 8, 9, 9, 8, 9, 9, 8, 9]


def unit_bits():
    """{(column, row): bit} of one side, common-centroid in x and y."""
    bits = {}
    for row in range(ROWS):
        if row in MIDDLE:
            continue
        bit = OUTER_ROWS[row] if row < 12 else OUTER_ROWS[ROWS - 1 - row]
        for column in range(COLUMNS):
            bits[column, row] = bit

    # Middle rows: column pairs (c, 15 - c), smaller bits toward the centre
    middle = {0: 7, 1: 7, 2: 7, 3: 7, 4: 6, 5: 6, 6: 5}
    for column in range(COLUMNS):
        pair = min(column, COLUMNS - 1 - column)
        for row in MIDDLE:
            if pair in middle:
                bits[column, row] = middle[pair]
            elif row in (12, 13, 18, 19):
                bits[column, row] = 4
            elif row in (14, 17):
                bits[column, row] = 3
    # Centre: C2 on one diagonal, C1 and C0 on the other
    bits[7, 16] = bits[8, 15] = 2
    bits[7, 15], bits[8, 16] = 1, 0
    return bits


def column_slots(bits):
    """{column: [bit of slot 0, slot 1, ...]}; the smallest bits take the slots under the plate."""
    slots = {}
    for column in range(COLUMNS):
        present = {bit for (c, _), bit in bits.items() if c == column}
        small = sorted(present - {9, 8})
        slots[column] = small + [8, 9] if len(present) > 3 else [9, 8] + small
    return slots


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Side:
    """Shapes of the p side; the n side is its mirror image."""

    def __init__(self):
        self.shapes = {layer: db.Region() for layer in (MET1, MET2, MET3, MET4, VIA1, VIA2, VIA3, CAPM)}
        self.holes = db.Region()
        self.labels = []
        self.bits = unit_bits()
        self.slots = column_slots(self.bits)

    def add(self, layer, rect):
        self.shapes[layer].insert(self.to_dbu(rect))

    @staticmethod
    def to_dbu(rect):
        return db.Box(round(rect.left * 1000), round(rect.bottom * 1000), round(rect.right * 1000), round(rect.top * 1000))

    @staticmethod
    def origin(column, row):
        x = column * PITCH_X - (SPINE_GAP if column < 0 else 0)
        return x, row * PITCH_Y

    def plate(self, x, y):
        left, bottom, right, top = PLATE
        self.add(MET3, box(x + left, y + bottom, x + right, y + top))
        self.add(CAPM, box(x, y, x + 1, y + 1))

    def dummy(self, column, row):
        x, y = self.origin(column, row)
        self.plate(x, y)
        low, high = TAB_CUT_Y
        self.add(VIA2, box(x + 0.1, y + low, x + 0.3, y + high))
        self.add(VIA3, box(x + 0.6, y + low, x + 0.8, y + high))
        self.add(VIA3, box(x + 0.6, y + 0.4, x + 0.8, y + 0.6))
        self.add(MET4, box(x + 0.535, y + low - 0.065, x + 0.865, y + 0.665))

    def bus_left(self, column, slot):
        return self.origin(column, 0)[0] + PLATE[0] + slot * BUS_PITCH

    def unit(self, column, row):
        x, y = self.origin(column, row)
        self.plate(x, y)
        for left in (0.2, 0.6):
            self.add(VIA3, box(x + left, y + 0.4, x + left + 0.2, y + 0.6))

        # via2 on the tab, as near above its bus as the tab allows; via1 down to the bus
        slot = self.slots[column].index(self.bits[column, row])
        bus = self.bus_left(column, slot)
        via2 = min(max(bus + BUS_WIDTH / 2 - 0.1, x - 0.05), x + 0.85)
        via1 = bus + 0.055
        low, high = TAB_CUT_Y
        self.add(VIA2, box(via2, y + low, via2 + 0.2, y + high))
        self.add(VIA1, box(via1, y + low + 0.025, via1 + 0.15, y + high - 0.025))
        pad = box(min(via2, via1) - 0.085, y + low - 0.04, max(via2 + 0.2, via1 + 0.15) + 0.085, y + high + 0.04)
        self.add(MET2, pad)
        self.holes.insert(self.to_dbu(pad.enlarged(SHIELD_CLEARANCE, SHIELD_CLEARANCE)))

    def build(self):
        for row in range(-1, ROWS + 1):
            for column in range(-1, COLUMNS + 1):
                if 0 <= row < ROWS and 0 <= column < COLUMNS:
                    self.unit(column, row)
                else:
                    self.dummy(column, row)
        self.top_plate()
        self.buses()
        return self

    def top_plate(self):
        # Straps along rows only, joined by a spine in the gap beside column 0
        spine_left = self.origin(-1, 0)[0] + PLATE[2] + (SPINE_GAP + 1.22 - SPINE_WIDTH) / 2
        spine_right = spine_left + SPINE_WIDTH
        strap_end = self.origin(COLUMNS - 1, 0)[0] + 0.865
        for row in range(ROWS):
            y = row * PITCH_Y
            self.add(MET4, box(spine_left, y + 0.335, strap_end, y + 0.665))
        top = self.origin(0, ROWS)[1] + PLATE[3] + 1.5
        self.add(MET4, box(spine_left, 0.335, spine_right, top))
        self.labels.append((MET4, "top", db.DPoint((spine_left + spine_right) / 2, top - 0.3)))

        # Grounded met2 shield under the whole side, open only around each unit's via pad
        left = self.origin(-1, 0)[0] + PLATE[0] - 0.5
        right = self.axis()
        bottom = self.origin(0, -1)[1] + PLATE[1] - 0.5
        shield = db.Region(self.to_dbu(box(left, bottom, right, top - 1.5))) - self.holes
        self.shapes[MET2] += shield
        self.labels.append((MET2, "vss", db.DPoint(left + 0.5, bottom + 0.5)))
        self.shield_bottom = bottom

    @staticmethod
    def axis():
        """Mirror axis between the sides, halfway across the gap after the inner dummy column."""
        return Side.origin(COLUMNS, 0)[0] + PLATE[2] + 1.22 / 2

    def buses(self):
        # Buses run down their column to a met2 collector of their bit below the array
        first = self.shield_bottom - 0.6
        collector_y = {bit: first - (9 - bit) * COLLECTOR_PITCH for bit in range(BITS)}
        reach = {bit: None for bit in range(BITS)}
        for column, slots in self.slots.items():
            for slot, bit in enumerate(slots):
                rows = [row for (c, row), b in self.bits.items() if c == column and b == bit]
                left = self.bus_left(column, slot)
                top = max(rows) * PITCH_Y + TAB_CUT_Y[1] - 0.025 + 0.085
                centre = collector_y[bit] - COLLECTOR_WIDTH / 2
                self.add(MET1, box(left, centre - 0.075 - 0.085, left + BUS_WIDTH, top))
                self.add(VIA1, box(left + 0.055, centre - 0.075, left + 0.205, centre + 0.075))
                reach[bit] = max(reach[bit] or left, left + BUS_WIDTH)
        start = self.origin(-1, 0)[0] + PLATE[0] - 1.0
        for bit, y in collector_y.items():
            self.add(MET2, box(start, y - COLLECTOR_WIDTH, reach[bit] + 0.1, y))
            self.labels.append((MET2, f"bot{bit}", db.DPoint(start + 0.3, y - COLLECTOR_WIDTH / 2)))


def layout():
    side = Side().build()
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(CELL)
    axis = round(Side.axis() * 1000)
    for mirror, name in ((False, "p"), (True, "n")):
        transform = db.Trans(db.Trans.M90, 2 * axis, 0) if mirror else db.Trans()
        for (layer, datatype), region in side.shapes.items():
            index = ly.layer(layer, datatype)
            top.shapes(index).insert(region.merged().transformed(transform))
        for layer, text, point in side.labels:
            net = {"top": f"top_{name}", "vss": "vss"}.get(text, f"bot_{name}{text[3:]}")
            if text == "vss" and mirror:
                continue
            position = transform * db.Point(round(point.x * 1000), round(point.y * 1000))
            top.shapes(ly.layer(*LABEL[layer])).insert(db.Text(net, db.Trans(position)))
    return ly


def picture(gds, png, caption, width=900):
    """Draws the metals and capm of the GDS into a PNG, with a caption line under the array."""
    import klayout.lay as lay

    view = lay.LayoutView()
    index = view.load_layout(str(gds))
    layout_ = view.cellview(index).layout()
    top = layout_.top_cell()
    bounds = top.dbbox()
    note = layout_.layer(255, 0)
    top.shapes(note).insert(db.DText(caption, db.DTrans(bounds.left, bounds.bottom - 3), 1.6, 0))
    view.max_hier()

    colours = {MET1: 0x3050ff, MET2: 0xb0b0b0, MET3: 0x20c040, CAPM: 0xff9020, MET4: 0xd02080, (255, 0): 0x000000}
    view.clear_layers()
    for layer, colour in colours.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer[0]}/{layer[1]}@1"
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = 0 if layer == CAPM else 2
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    view.zoom_box(bounds.enlarged(2, 6))
    height = round(width * (bounds.height() + 12) / (bounds.width() + 4))
    view.save_image(str(png), width, height)


def revision():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "layout"], cwd=ROOT, capture_output=True, text=True)
    return found.stdout.strip() + (" with local changes to layout/" if dirty.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / f"{CELL}.gds"))
    parser.add_argument("--png", help="also draw the layout into this PNG file")
    args = parser.parse_args()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout().write(str(out))
    if args.png:
        caption = f"{CELL}: drawn by layout/{Path(__file__).name} --png at commit {revision()}"
        picture(out, args.png, caption)


if __name__ == "__main__":
    main()
