import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_res_array  # noqa: E402

KIT_GDS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
RES_UNIT_GDS = ROOT / "build/layout/devices/kr_res_unit.gds"
RES_UNIT_CELL = "kr_res_unit"

# LAYERS
DRAWN = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20), "res_id": (66, 13),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METALS = ["li", "met1", "met2", "met3", "met4"]

# Cut between METALS[i] and METALS[i + 1]: size, space, lower and upper enclosure (nm). The enclosures
# are the larger of each pair of rules, applied on every side.
GRID = 5
CUTS = [
    ("mcon", 170, 190, 0, 60),
    ("via", 150, 170, 85, 85),
    ("via2", 200, 200, 85, 65),
    ("via3", 200, 200, 90, 65),
]


# HELPERS
def snap(value):
    return value // GRID * GRID


def box(cell, layer, rect):
    cell.shapes(cell.layout().layer(*DRAWN[layer])).insert(rect)


def label(cell, layer, point, text):
    cell.shapes(cell.layout().layer(*LABEL[layer])).insert(db.Text(text, db.Trans(point)))


def strap(cell, layer, rect, name=None, at=None):
    """Metal rectangle, labelled (at its centre unless told) when it carries a port."""
    box(cell, layer, rect)
    if name:
        label(cell, layer, at or rect.center(), name)


def cut_array(cell, layer, rect, size, space):
    count_x = (rect.width() + space) // (size + space)
    count_y = (rect.height() + space) // (size + space)
    if count_x < 1 or count_y < 1:
        raise ValueError(f"no room for a {layer} cut in {rect}")
    pitch = size + space
    x0 = rect.left + snap((rect.width() - (count_x * pitch - space)) // 2)
    y0 = rect.bottom + snap((rect.height() - (count_y * pitch - space)) // 2)
    for i in range(count_x):
        for j in range(count_y):
            box(cell, layer, db.Box(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size))


def via_stack(cell, rect, bottom, top):
    """The same rectangle on every metal from bottom to top, with the cuts between them."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high + 1):
        box(cell, METALS[level], rect)
    for level in range(low, high):
        name, size, space, lower, upper = CUTS[level]
        cut_array(cell, name, rect.enlarged(-max(lower, upper)), size, space)


def ring(rect, width):
    outer = db.Region(rect)
    return outer - db.Region(rect.enlarged(-width))


def ring_sides(rect, width):
    """Four boxes of a ring that do not overlap: top and bottom full length, the sides between."""
    return [
        db.Box(rect.left, rect.top - width, rect.right, rect.top),
        db.Box(rect.left, rect.bottom, rect.right, rect.bottom + width),
        db.Box(rect.left, rect.bottom + width, rect.left + width, rect.top - width),
        db.Box(rect.right - width, rect.bottom + width, rect.right, rect.top - width),
    ]


def substrate_ring(cell, rect, width=800):
    """P+ tap ring on li and met1, the block's one substrate contact."""
    layout = cell.layout()
    for layer in ("tap", "li", "met1"):
        cell.shapes(layout.layer(*DRAWN[layer])).insert(ring(rect, width))
    cell.shapes(layout.layer(*DRAWN["psdm"])).insert(ring(rect.enlarged(125), width + 250))
    for side in ring_sides(rect, width):
        cut_array(cell, "licon", side.enlarged(-200), 170, 170)
        cut_array(cell, "mcon", side.enlarged(-200), 170, 190)


def place(cell, child, x, y, rotation=0):
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(rotation, False, x, y)))


def copy_cell(layout, path, name):
    source = db.Layout()
    source.read(str(path))
    if not source.has_cell(name):
        raise SystemExit(f"{path} holds no cell {name}")
    target = layout.create_cell(name)
    target.copy_tree(source.cell(name))
    return target


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def shapes_of(cell, layer):
    return list(db.Region(cell.begin_shapes_rec(cell.layout().layer(*DRAWN[layer]))).merged().each())


# PNP ARRAY
def draw_pnp_array():
    layout = new_layout()
    top = layout.create_cell("kr_pnp_array")
    pnp = copy_cell(layout, KIT_GDS, PNP_CELL)
    pitch = pnp.bbox().width()
    size = 3 * pitch

    # The collector rings of abutting cells sit 0.26 um apart, under the tap spacing, so the gaps are
    # filled with tap and li, and li also ties each base ring to its collector ring. The offsets are the
    # ring edges of the kit's cell.
    tap_grid = db.Region(db.Box(130, 130, size - 130, size - 130))
    li_grid = tap_grid.dup()
    for col in range(3):
        for row in range(3):
            x, y = col * pitch, row * pitch
            place(top, pnp, x, y)
            tap_grid -= db.Region(db.Box(x + 635, y + 635, x + pitch - 635, y + pitch - 635))
            li_grid -= db.Region(db.Box(x + 1305, y + 1305, x + pitch - 1305, y + pitch - 1305))
    top.shapes(layout.layer(*DRAWN["tap"])).insert(tap_grid.merged())
    top.shapes(layout.layer(*DRAWN["li"])).insert(li_grid.merged())

    # vss on met1 round the outer collector ring
    outline = db.Box(180, 180, size - 180, size - 180)
    top.shapes(layout.layer(*DRAWN["met1"])).insert(ring(outline, 400))
    for side in ring_sides(outline, 400):
        cut_array(top, "mcon", side.enlarged(-60), 170, 190)
    label(top, "met1", db.Point(size // 2, 380), "vss")

    # Emitters: Q1 in the centre up to e1 on met3, the eight Q2 on a met2 ring down to e2
    emitter = shapes_of(pnp, "met1")[0].bbox()
    centre = [(col * pitch + emitter.center().x, row * pitch + emitter.center().y)
              for row in range(3) for col in range(3)]
    for index, (x, y) in enumerate(centre):
        pad = emitter.moved(x - emitter.center().x, y - emitter.center().y)
        via_stack(top, pad, "met1", "met3" if index == 4 else "met2")
    low, high = centre[0][0], centre[8][0]
    half = 500
    for rect in (db.Box(low - half, low - half, high + half, low + half),
                 db.Box(low - half, high - half, high + half, high + half),
                 db.Box(low - half, low - half, low + half, high + half),
                 db.Box(high - half, low - half, high + half, high + half)):
        box(top, "met2", rect)
    middle = centre[4][0]
    strap(top, "met2", db.Box(middle - half, -1500, middle + half, low), "e2", db.Point(middle, -1000))
    strap(top, "met3", db.Box(middle - half, middle, middle + half, size + 1500), "e1", db.Point(middle, size + 1000))
    return layout, top


# RESISTOR ARRAY
ROWS = 8
ROW_GAP = 1180  # poly end to poly end between rows
UNIT_SPACING = 480  # poly to poly under one rpm, as the generator spaces its own arrays
TRACK_WIDTH = 400


def res_floorplan():
    """Kind of every slot, row by row: an end dummy, R1 and R2 alternating with the centre slot between
    mirrored halves, and an end dummy. R0 takes the centre slot of the middle rows."""
    per_row = gen_res_array.R1_UNITS // ROWS
    if gen_res_array.R1_UNITS % ROWS or per_row % 2:
        raise SystemExit(f"{gen_res_array.R1_UNITS} R1 units do not fill {ROWS} rows in mirrored pairs")
    spare = ROWS - gen_res_array.R0_UNITS
    if spare < 0 or spare % 2:
        raise SystemExit(f"{gen_res_array.R0_UNITS} R0 units do not sit centred in {ROWS} rows")
    half = per_row
    plan = []
    for row in range(ROWS):
        left = ["R1" if (index + row) % 2 == 0 else "R2" for index in range(half)]
        centre = "R0" if spare // 2 <= row < ROWS - spare // 2 else "D"
        plan.append(["D"] + left + [centre] + left[::-1] + ["D"])
    return plan


def draw_res_array():
    layout = new_layout()
    top = layout.create_cell("kr_res_array")
    layout.read(str(RES_UNIT_GDS))
    if not layout.has_cell(RES_UNIT_CELL):
        raise SystemExit(f"{RES_UNIT_GDS} holds no cell {RES_UNIT_CELL}")
    unit = layout.cell(RES_UNIT_CELL)

    # Unit geometry, read from the generated cell
    poly = shapes_of(unit, "poly")[0].bbox()
    body = shapes_of(unit, "res_id")[0].bbox()
    if (abs(body.width() * layout.dbu - gen_res_array.UNIT_WIDTH) > 1e-6
            or abs(body.height() * layout.dbu - gen_res_array.UNIT_LENGTH) > 1e-6):
        raise SystemExit(f"the unit is {body.width()} by {body.height()} nm, the schematic's "
                         f"{gen_res_array.UNIT_WIDTH} by {gen_res_array.UNIT_LENGTH} um")
    head = max((shape.bbox() for shape in shapes_of(unit, "met1")), key=lambda rect: rect.top)
    pitch = poly.width() + UNIT_SPACING
    row_pitch = poly.height() + ROW_GAP
    # Three met2 tracks cross each row of heads: R1 outermost, R2, then R0 nearest the body.
    step = head.height() // 3
    track_offset = {"R1": snap(head.bottom + 5 * step // 2), "R2": snap(head.bottom + 3 * step // 2),
                    "R0": snap(head.bottom + step // 2)}

    plan = res_floorplan()
    slots = len(plan[0])
    row_y = [(ROWS - 1 - row) * row_pitch for row in range(ROWS)]

    def slot_x(slot):
        return slot * pitch

    def track_y(row, kind, end):
        return row_y[row] + (track_offset[kind] if end == "top" else -track_offset[kind])

    def track(kind, row, end, x_from, x_to):
        y = track_y(row, kind, end)
        box(top, "met2", db.Box(min(x_from, x_to) - 600, y - TRACK_WIDTH // 2,
                                max(x_from, x_to) + 600, y + TRACK_WIDTH // 2))

    def contact(kind, row, slot, end, upper="met2"):
        x, y = slot_x(slot), track_y(row, kind, end)
        via_stack(top, db.Box(x - 500, y - TRACK_WIDTH // 2, x + 500, y + TRACK_WIDTH // 2), "met1", upper)

    def riser(x, y_from, y_to, width=600):
        box(top, "met3", db.Box(x - width // 2, min(y_from, y_to) - 200, x + width // 2, max(y_from, y_to) + 200))

    def drop(x, y):
        """met2 to met3 on a track."""
        via_stack(top, db.Box(x - 300, y - TRACK_WIDTH // 2, x + 300, y + TRACK_WIDTH // 2), "met2", "met3")

    # Units, with the implant and marker layers merged over the whole array
    for row in range(ROWS):
        for slot in range(slots):
            place(top, unit, slot_x(slot), row_y[row])
    core = db.Box(slot_x(0) + poly.left, row_y[-1] + poly.bottom, slot_x(slots - 1) + poly.right, row_y[0] + poly.top)
    box(top, "rpm", core.enlarged(200))
    box(top, "psdm", core.enlarged(110))

    # Side columns for the links between rows and the ports
    left_links = {"R1": slot_x(0) - 3000, "R2": slot_x(0) - 4200}
    right_links = {"R1": slot_x(slots - 1) + 3300, "R2": slot_x(slots - 1) + 4500}
    port_a_x = slot_x(0) - 5400
    band_y = row_y[0] + poly.top + 1500
    bottom_y = row_y[-1] + poly.bottom - 2500
    ring_box = db.Box(port_a_x - 1500, bottom_y - 600, right_links["R2"] + 1800, band_y + 1800)

    # R1 and R2 strings run row by row, turning at the ends. Each row holds an even number of a
    # string's units, so a string enters and leaves a row on its top track.
    taps = {"R1": ("a", "ma"), "R2": ("b", "mb")}
    for kind in ("R1", "R2"):
        order = []
        for row in range(ROWS):
            members = [slot for slot in range(slots) if plan[row][slot] == kind]
            order.append(members if row % 2 == 0 else members[::-1])
        sequence = [(row, slot) for row, members in enumerate(order) for slot in members]
        upper = gen_res_array.UPPER_UNITS
        if sequence[upper - 1][0] != sequence[upper][0]:
            raise SystemExit(f"the {kind} tap after {upper} units falls on a link between rows")

        for row, members in enumerate(order):
            for index in range(len(members) - 1):
                end = "bottom" if index % 2 == 0 else "top"
                track(kind, row, end, slot_x(members[index]), slot_x(members[index + 1]))
                contact(kind, row, members[index], end)
                contact(kind, row, members[index + 1], end)
                if sequence.index((row, members[index])) == upper - 1:
                    x = snap((slot_x(members[index]) + slot_x(members[index + 1])) // 2)
                    y = track_y(row, kind, end)
                    drop(x, y)
                    riser(x, y, ring_box.top + 1500)
                    label(top, "met3", db.Point(x, ring_box.top + 1000), taps[kind][1])

            first, last = members[0], members[-1]
            going_right = row % 2 == 0
            entry_x = (left_links if going_right else right_links)[kind]
            exit_x = (right_links if going_right else left_links)[kind]
            y = track_y(row, kind, "top")
            contact(kind, row, first, "top")
            contact(kind, row, last, "top")

            if row == 0:
                start_x = port_a_x if kind == "R1" else left_links["R2"]
                track(kind, row, "top", start_x, slot_x(first))
                drop(start_x, y)
                if kind == "R1":
                    riser(start_x, y, ring_box.top + 1500)
                    label(top, "met3", db.Point(start_x, ring_box.top + 1000), taps[kind][0])
                else:
                    riser(start_x, y, band_y)
            else:
                track(kind, row, "top", entry_x, slot_x(first))

            if row == ROWS - 1:
                ring_x = ring_box.right - 400 if going_right else ring_box.left + 400
                track(kind, row, "top", ring_x, slot_x(last))
                via_stack(top, db.Box(ring_x - 400, y - TRACK_WIDTH // 2, ring_x + 400, y + TRACK_WIDTH // 2),
                          "met1", "met2")
            else:
                track(kind, row, "top", slot_x(last), exit_x)
                drop(exit_x, y)
                drop(exit_x, track_y(row + 1, kind, "top"))
                riser(exit_x, y, track_y(row + 1, kind, "top"))

    # R0 down the centre column, from b at the band to e2 below the array
    centre = slots // 2
    rows_r0 = [row for row in range(ROWS) if plan[row][centre] == "R0"]
    centre_x = slot_x(centre)
    for row in rows_r0:
        for end in ("top", "bottom"):
            contact("R0", row, centre, end, "met3")
    riser(centre_x, track_y(rows_r0[0], "R0", "top"), band_y)
    for above, below in zip(rows_r0, rows_r0[1:]):
        riser(centre_x, track_y(above, "R0", "bottom"), track_y(below, "R0", "top"))
    riser(centre_x, track_y(rows_r0[-1], "R0", "bottom"), ring_box.bottom - 1500)
    label(top, "met3", db.Point(centre_x, ring_box.bottom - 1000), "e2")
    strap(top, "met3", db.Box(left_links["R2"] - 300, band_y - 300, centre_x + 300, band_y + 300), "b")

    # Dummies on vss: end units by met1 to the ring, the centre ones of the first and last rows by a
    # met1 rail past the heads. A floating dummy sent ngspice's operating point to its transient fallback.
    rail = head.top + 450
    for row, sign in ((0, 1), (ROWS - 1, -1)):
        y = row_y[row] + sign * (rail + 200)
        box(top, "met1", db.Box(ring_box.left + 400, y - 200, ring_box.right - 400, y + 200))
    for row in range(ROWS):
        for slot in range(slots):
            if plan[row][slot] != "D":
                continue
            x, y = slot_x(slot), row_y[row]
            if slot in (0, slots - 1):
                for sign in (1, -1):
                    heads = db.Box(x + head.left, y + sign * head.bottom, x + head.right, y + sign * head.top)
                    if slot == 0:
                        box(top, "met1", db.Box(ring_box.left + 400, heads.bottom, heads.right, heads.top))
                    else:
                        box(top, "met1", db.Box(heads.left, heads.bottom, ring_box.right - 400, heads.top))
            else:
                box(top, "met1", db.Box(x - 500, y - head.top - 450, x + 500, y + head.top + 450))

    substrate_ring(top, ring_box)
    label(top, "met1", db.Point(ring_box.center().x, ring_box.bottom + 400), "vss")
    return layout, top


BLOCKS = {"kr_pnp_array": draw_pnp_array, "kr_res_array": draw_res_array}


def main():
    parser = argparse.ArgumentParser(description="Draw the core's leaf blocks.")
    parser.add_argument("cells", nargs="*", default=list(BLOCKS))
    parser.add_argument("--out", type=Path, default=ROOT / "build/layout")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        if name not in BLOCKS:
            raise SystemExit(f"no drawing for {name}")
        layout, top = BLOCKS[name]()
        size = top.dbbox()
        layout.write(str(arguments.out / f"{name}.gds"))
        print(f"{name}: {size.width():.2f} x {size.height():.2f} um")


if __name__ == "__main__":
    main()
