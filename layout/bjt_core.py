"""Layout of bjt_core, the PTAT core's pnp array and resistor stripes."""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "bjt_core.sp"
KIT_GDS = Path("sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds")
KIT_LAYERS = Path("sky130A/libs.tech/klayout/tech/sky130A.lyp")
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
RESISTOR = "sky130_fd_pr__res_high_po_1p41"

TAP = (65, 44)
PSDM = (94, 20)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
LICON = (66, 44)
NPC = (95, 20)
RPM = (86, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

# Stripe geometry in nm, after the kit's res_high_po_1p41 device generator
STRIPE_WIDTH = 1410
STRIPE_PITCH = 1890
HEAD = 2080
RESISTOR_CONTACT = (190, 2000)
RESISTOR_CONTACT_OFFSET = 355
GUARD_GAP = 480
GUARD_WIDTH = 170

# PNP cells abut on their 6.7 um outline
PNP_PITCH = 6700
EMITTER = (1825, 4875)
BASE_RING = (945, 1305)
COLLECTOR_RING = (130, 625)

# Stripes from left to right
# R2's long stripe sits in the middle between two dummies of its own length,
# and R1's two stripes sit nine pitches either side of it, so that R1 and R2
# share their centroid and nearly their second moment along the row. The long
# stripes are centred on the unit stripes' middle, which keeps the centroids
# together across the row too. R2 runs in from rc at the left end, hops over
# the middle at the bottom, runs out to the right end and comes back above the
# heads to the long stripe, which ends in the vss bus.
LEFT_GROUP = [f"xr2s{k}" for k in range(1, 14)]
RIGHT_GROUP = [f"xr2s{k}" for k in range(14, 27)]
LONG = "xr2s27"
R1_OFFSET = 7
STRIPES = (["xrd1"] + LEFT_GROUP[:R1_OFFSET - 1] + ["xr1a"] + LEFT_GROUP[R1_OFFSET - 1:]
           + ["xrd3", LONG, "xrd4"]
           + RIGHT_GROUP[:R1_OFFSET] + ["xr1b"] + RIGHT_GROUP[R1_OFFSET:] + ["xrd2"])
DUMMIES = ["xrd1", "xrd3", "xrd4", "xrd2"]
R1 = ["xr1a", "xr1b"]
R2 = LEFT_GROUP + RIGHT_GROUP + [LONG]
CHAIN = LEFT_GROUP + RIGHT_GROUP + [LONG]

# Lanes on a head, as depths from the body's end. Links that pass over a
# stripe use met2 at the near depth, and the hop, the return and the e8 via
# use the far one.
NEAR = (150, 850)
FAR = (1250, 1950)


def stripe_lengths(path):
    """Stripe lengths in nm by instance name, read from the schematic."""
    lengths = {}
    pattern = re.compile(rf"^(x\S+)\s.*\b{RESISTOR}\b.*\bl\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)
    for line in path.read_text().splitlines():
        match = pattern.match(line.strip())
        if match:
            lengths[match.group(1).lower()] = grid(float(match.group(2)) * 1000)
    missing = [name for name in STRIPES if name not in lengths]
    if missing:
        sys.exit(f"bjt_core.py: {path} has no {RESISTOR} for {', '.join(missing)}")
    return lengths


def grid(value):
    """Snap to the 5 nm manufacturing grid."""
    return 5 * round(value / 5)


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, layer, x1, y1, x2, y2, size, space, margin):
        """An array of square cuts centred in a box, each margin inside it."""
        pitch = size + space
        columns = max(1, (x2 - x1 - 2 * margin + space) // pitch)
        rows = max(1, (y2 - y1 - 2 * margin + space) // pitch)
        left = grid((x1 + x2 - columns * pitch + space) / 2)
        bottom = grid((y1 + y2 - rows * pitch + space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def via1(self, x1, y1, x2, y2):
        self.box(MET1, x1, y1, x2, y2)
        self.box(MET2, x1, y1, x2, y2)
        self.cuts(VIA1, x1, y1, x2, y2, 150, 170, 85)

    def via2(self, x1, y1, x2, y2):
        self.box(MET2, x1, y1, x2, y2)
        self.box(MET3, x1, y1, x2, y2)
        self.cuts(VIA2, x1, y1, x2, y2, 200, 200, 85)

    def port(self, layer, name, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.box(PIN[layer], x1, y1, x2, y2)
        text = db.Text(name, db.Trans(grid((x1 + x2) / 2), grid((y1 + y2) / 2)))
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(text)


# Resistor array

def draw_stripe(draw, x, top, length):
    """One stripe, body from top - length to top, with a head at each end."""
    bottom = top - length
    half = STRIPE_WIDTH // 2
    draw.box(POLY, x - half, bottom - HEAD, x + half, top + HEAD)
    draw.box(POLY_RESISTOR, x - half, bottom, x + half, top)
    draw.box(NPC, x - half - 95, bottom - HEAD - 95, x + half + 95, top + HEAD + 95)
    contact_width, contact_length = RESISTOR_CONTACT
    for edge, sign in ((top, 1), (bottom, -1)):
        end = edge + sign * HEAD
        for offset in (-RESISTOR_CONTACT_OFFSET, RESISTOR_CONTACT_OFFSET):
            draw.box(LICON, x + offset - contact_width // 2, edge, x + offset + contact_width // 2, edge + sign * contact_length)
        draw.box(LI, x - half, edge - sign * 80, x + half, end)
        draw.box(MET1, x - half + 50, edge - sign * 55, x + half - 50, end - sign * 30)
        for column in range(4):
            cx = x - 540 + column * 360
            for row in range(6):
                cy = edge + sign * (95 + row * 360)
                draw.box(MCON, cx - 85, cy - 85, cx + 85, cy + 85)


def head_box(x, edge, sign):
    """The metal of one head, as drawn by draw_stripe."""
    half = STRIPE_WIDTH // 2
    y1, y2 = edge - sign * 55, edge + sign * (HEAD - 30)
    return x - half + 50, min(y1, y2), x + half - 50, max(y1, y2)


def draw_resistors(draw, lengths):
    """The stripes, their links, the guard ring and the vss bus.

    Returns the heads that carry ports, the vss bus and the ring's outline."""
    middle = -lengths["xr1a"] // 2
    centres = {name: index * STRIPE_PITCH for index, name in enumerate(STRIPES)}
    tops = {name: grid(middle + lengths[name] / 2) for name in STRIPES}
    for name in STRIPES:
        draw_stripe(draw, centres[name], tops[name], lengths[name])

    half = STRIPE_WIDTH // 2
    poly_left = -half
    poly_right = centres[STRIPES[-1]] + half
    poly_top = max(tops[name] for name in STRIPES) + HEAD
    poly_bottom = min(tops[name] - lengths[name] for name in STRIPES) - HEAD

    def head(name, side):
        if side == "top":
            return head_box(centres[name], tops[name], 1)
        return head_box(centres[name], tops[name] - lengths[name], -1)

    def lane(name, side, depths):
        """The part of a head between two depths from the body's end."""
        x1, _, x2, _ = head(name, side)
        if side == "top":
            edge = tops[name]
            return x1, edge + depths[0], x2, edge + depths[1]
        edge = tops[name] - lengths[name]
        return x1, edge - depths[1], x2, edge - depths[0]

    def bridge(first, second, side, depths):
        """A met2 link between two heads at the same depth."""
        a, b = lane(first, side, depths), lane(second, side, depths)
        draw.via1(*a)
        draw.via1(*b)
        draw.box(MET2, min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])

    # Serpentine links
    # Neighbours join on met1. The links over R1a and R1b fall on the top,
    # where their heads carry only eb and the e8 via, and cross on met2.
    side = "top"
    hops = []
    for first, second in zip(CHAIN, CHAIN[1:]):
        side = "bottom" if side == "top" else "top"
        if abs(centres[first] - centres[second]) == STRIPE_PITCH:
            a, b = head(first, side), head(second, side)
            draw.box(MET1, min(a[0], b[0]), max(a[1], b[1]), max(a[2], b[2]), min(a[3], b[3]))
        elif first != RIGHT_GROUP[-1]:
            hops.append((first, second, side))
    exit_side = "bottom" if side == "top" else "top"
    if exit_side != "bottom" or [hop[2] for hop in hops] != ["top", "bottom", "top"]:
        sys.exit("bjt_core.py: the R2 links do not fall on the sides that the lanes expect")
    for first, second, side in hops:
        depths = FAR if (first, second) == (LEFT_GROUP[-1], RIGHT_GROUP[0]) else NEAR
        bridge(first, second, side, depths)

    # Return from the right end to the long stripe
    # It runs on met2 at the far depth of the long stripe's top head, above the
    # unit stripes' heads, with a stub from the last unit stripe.
    a, b = lane(RIGHT_GROUP[-1], "top", FAR), lane(LONG, "top", FAR)
    draw.via1(*a)
    draw.via1(*b)
    draw.box(MET2, a[0], min(a[1], b[1]), a[2], max(a[3], b[3]))
    draw.box(MET2, b[0], b[1], a[2], b[3])

    # r1m link on met2 at the near depth of R1's bottom heads
    bridge("xr1a", "xr1b", "bottom", NEAR)

    # Guard ring
    inner = (poly_left - GUARD_GAP, poly_bottom - GUARD_GAP, poly_right + GUARD_GAP, poly_top + GUARD_GAP)
    outer = (inner[0] - GUARD_WIDTH, inner[1] - GUARD_WIDTH, inner[2] + GUARD_WIDTH, inner[3] + GUARD_WIDTH)
    for layer in (TAP, LI):
        draw.box(layer, outer[0], outer[1], outer[2], inner[1])
        draw.box(layer, outer[0], inner[3], outer[2], outer[3])
        draw.box(layer, outer[0], outer[1], inner[0], outer[3])
        draw.box(layer, inner[2], outer[1], outer[2], outer[3])
    step = 340
    for x in range(outer[0] + 85 + step, outer[2] - 85 - step + 1, step):
        for y in (outer[1] + 85, outer[3] - 85):
            draw.box(LICON, x - 85, y - 85, x + 85, y + 85)
    for y in range(outer[1] + 85 + step, outer[3] - 85 - step + 1, step):
        for x in (outer[0] + 85, outer[2] - 85):
            draw.box(LICON, x - 85, y - 85, x + 85, y + 85)
    draw.box(RPM, poly_left - 200, poly_bottom - 200, poly_right + 200, poly_top + 200)
    draw.box(PSDM, outer[0] - 125, outer[1] - 125, outer[2] + 125, outer[3] + 125)

    # vss bus on the bottom of the ring
    bus = (outer[0], outer[1] - 50, outer[2], inner[1] + 50)
    draw.box(MET1, *bus)
    for x in range(outer[0] + 85 + step, outer[2] - 85 - step + 1, 360):
        draw.box(MCON, x - 85, outer[1], x + 85, inner[1])

    # Long stripe into the bus
    a = head(LONG, "bottom")
    draw.box(MET1, a[0], bus[1], a[2], a[3])

    # Dummies strapped head to head and into the bus
    for name in DUMMIES:
        upper = head(name, "top")
        draw.box(MET1, upper[0], bus[1], upper[2], upper[3])

    print_centroids(centres, tops, lengths)
    ports = {
        "rc": head(CHAIN[0], "top"),
        "eb": head("xr1a", "top"),
        "e8": lane("xr1b", "top", FAR),
    }
    return ports, bus, outer


def centroid(names, centres, tops, lengths):
    """Centre of a group of stripe bodies, each weighted by its length, in nm."""
    total = sum(lengths[name] for name in names)
    x = sum(centres[name] * lengths[name] for name in names) / total
    y = sum((tops[name] - lengths[name] / 2) * lengths[name] for name in names) / total
    return x, y


def print_centroids(centres, tops, lengths):
    r1 = centroid(R1, centres, tops, lengths)
    r2 = centroid(R2, centres, tops, lengths)
    distance = ((r1[0] - r2[0]) ** 2 + (r1[1] - r2[1]) ** 2) ** 0.5
    print(f"bjt_core.r1_r2_centroid_um = {distance / 1000:.3f}")
    print(f"bjt_core.dummy_stripes = {len(DUMMIES)}")


# PNP block

def draw_pnps(draw, pnp_index, origin_x, origin_y):
    """Three rows of four kit pnp cells: the 3 x 3 array and the Q3 column.

    Returns the emitter pads by role."""
    roles = [
        ["q8", "q8", "q8", "dummy"],
        ["q8", "q1", "q8", "q3"],
        ["q8", "q8", "q8", "dummy"],
    ]
    rows, columns = len(roles), len(roles[0])
    for row in range(rows):
        for column in range(columns):
            x = origin_x + column * PNP_PITCH
            y = origin_y + row * PNP_PITCH
            draw.cell.insert(db.CellInstArray(pnp_index, db.Trans(x, y)))

    right = origin_x + columns * PNP_PITCH
    top = origin_y + rows * PNP_PITCH
    inner = COLLECTOR_RING[0]

    # Collector rings joined across the cell joints
    # The abutted rings are 0.26 um apart, under the tap spacing, so the gap is filled.
    for column in range(1, columns):
        x = origin_x + column * PNP_PITCH
        for layer in (TAP, LI):
            draw.box(layer, x - inner, origin_y + inner, x + inner, top - inner)
    for row in range(1, rows):
        y = origin_y + row * PNP_PITCH
        for layer in (TAP, LI):
            draw.box(layer, origin_x + inner, y - inner, right - inner, y + inner)

    # vss plane on met1 over base and collector rings
    hole = 300
    low, high = EMITTER
    plane = db.Region(db.Box(origin_x + inner, origin_y + inner, right - inner, top - inner))
    pads = {"q1": [], "q8": [], "q3": []}
    for row in range(rows):
        for column in range(columns):
            x = origin_x + column * PNP_PITCH
            y = origin_y + row * PNP_PITCH
            role = roles[row][column]
            if role != "dummy":
                pads[role].append((x + low, y + low, x + high, y + high))
                plane -= db.Region(db.Box(x + low - hole, y + low - hole, x + high + hole, y + high + hole))
            for first, last in (COLLECTOR_RING, BASE_RING):
                centre = grid((first + last) / 2)
                for t in range(centre + 360, PNP_PITCH - centre - 360 + 1, 360):
                    for cx, cy in ((centre, t), (PNP_PITCH - centre, t), (t, centre), (t, PNP_PITCH - centre)):
                        draw.box(MCON, x + cx - 85, y + cy - 85, x + cx + 85, y + cy + 85)
    draw.cell.shapes(draw.layout.layer(*MET1)).insert(plane)
    return pads, (origin_x, origin_y, right, top)


def build(lengths):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bjt_core")

    kit = db.Layout()
    kit.read(str(kit_path(KIT_GDS)))
    pnp = layout.create_cell(PNP_CELL)
    pnp.copy_tree(kit.cell(PNP_CELL))
    draw = Drawing(layout, top)

    ports, bus, ring = draw_resistors(draw, lengths)
    pads, block = draw_pnps(draw, pnp.cell_index(), ring[2] + 800, ring[3] - 3 * PNP_PITCH + 1500)

    # Emitter pads up to met2
    for role in pads:
        for pad in pads[role]:
            draw.via1(*pad)

    # e8 ring through the eight outer pads
    q8 = pads["q8"]
    centres = sorted(((p[0] + p[2]) // 2, (p[1] + p[3]) // 2) for p in q8)
    xs = sorted({c[0] for c in centres})
    ys = sorted({c[1] for c in centres})
    strap = 500
    for y in (ys[0], ys[-1]):
        draw.box(MET2, xs[0] - strap, y - strap, xs[-1] + strap, y + strap)
    for x in (xs[0], xs[-1]):
        draw.box(MET2, x - strap, ys[0] - strap, x + strap, ys[-1] + strap)

    # e8 from R1 to the top-left pad on met3
    # R1b's head has met2 links passing over it, so e8 climbs to met3 there.
    head = ports["e8"]
    draw.via1(*head)
    draw.via2(*head)
    corner = next(pad for pad in q8 if (pad[0] + pad[2]) // 2 == xs[0] and (pad[1] + pad[3]) // 2 == ys[-1])
    draw.via2(*corner)
    draw.box(MET3, head[0], head[1], xs[0] + strap, head[3])
    draw.box(MET3, xs[0] - strap, head[1], xs[0] + strap, ys[-1])

    # ea on met3 from the centre pad up to the top
    q1 = pads["q1"][0]
    draw.via2(*q1)
    x_q1 = grid((q1[0] + q1[2]) / 2)
    draw.box(MET3, x_q1 - 500, q1[1], x_q1 + 500, block[3])
    draw.port(MET3, "ea", x_q1 - 500, block[3] - 1000, x_q1 + 500, block[3])

    # ec on met2 from Q3 to the right edge
    q3 = pads["q3"][0]
    y_q3 = grid((q3[1] + q3[3]) / 2)
    draw.box(MET2, q3[0], y_q3 - strap, block[2], y_q3 + strap)
    draw.port(MET2, "ec", block[2] - 1000, y_q3 - strap, block[2], y_q3 + strap)

    # vss from the array to the resistor bus
    draw.box(MET1, bus[0], bus[1], block[0] + COLLECTOR_RING[1], bus[3])
    draw.box(MET1, ring[2] - GUARD_WIDTH, bus[1], block[0] + COLLECTOR_RING[1], block[1] + COLLECTOR_RING[1])
    draw.port(MET1, "vss", bus[0], bus[1], bus[0] + 2000, bus[3])

    draw.port(MET1, "rc", *ports["rc"])
    draw.port(MET1, "eb", *ports["eb"])
    return layout, top


def save_image(gds, image):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(kit_path(KIT_LAYERS)))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(image), 900, 600)


def kit_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.is_file():
        sys.exit(f"{path}: not found")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/layout/bjt_core.gds"))
    # doc/bjt_core_layout.png comes from `$PYTHON_EXE layout/bjt_core.py --image doc/bjt_core_layout.png`
    parser.add_argument("--image", help="also write a PNG of the layout")
    args = parser.parse_args()

    layout, top = build(stripe_lengths(SCHEMATIC))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.dbbox()
    print(f"bjt_core.area_um2 = {box.width() * box.height():.1f}  ({box.width():.2f} x {box.height():.2f} um)")
    if args.image:
        save_image(out, args.image)


if __name__ == "__main__":
    main()
