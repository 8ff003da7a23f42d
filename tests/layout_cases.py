import klayout.db as db

DBU = 0.001

ACTIV, PSD, NWELL, GATPOLY, CONT = (1, 0), (14, 0), (31, 0), (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)

# substrate ring round both cells, outer box and width
RING = (5, 5, 40, 25)
RING_WIDTH = 0.5

# ground plane on Metal3 under every shielded net
PLANE = (0, 28, 80, 70)

# each net's Metal4, with its Via3 pad at the first corner of its first box
NETS = {
    "VREF": [(10, 32, 50, 32.5)],
    "FB": [(10, 40, 40, 40.5), (39.5, 40.5, 40, 55)],
    "FBA": [(10, 60, 40, 60.5), (25, 60.5, 25.5, 66)],
    "SENSE": [(60, 30, 60.5, 66)],
}
LABEL_LAYERS = {"VREF": (50, 25), "FB": (50, 25), "FBA": (50, 25), "SENSE": (50, 2)}
PAD = 0.5
VIA = 0.19

# grounded shield wires, 0.5 um from the nets
SHIELDS = {
    "VREF south": [(9, 31, 51, 31.5)],
    "VREF north": [(9, 33, 51, 33.5)],
    "FB outer": [(9, 39, 41, 39.5), (40.5, 39, 41, 56)],
    "FB inner": [(9, 41, 39, 41.5), (38.5, 41, 39, 56)],
    "FBA south": [(9, 59, 41, 59.5)],
    "FBA west": [(9, 61, 24.5, 61.5), (24, 61, 24.5, 67)],
    "FBA east": [(26, 61, 41, 61.5), (26, 61, 26.5, 67)],
    "SENSE west": [(59, 29, 59.5, 67)],
    "SENSE east": [(61, 29, 61.5, 67)],
}


def box(x1, y1, x2, y2):
    return db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


def shift(x, y):
    return db.Trans(round(x / DBU), round(y / DBU))


def via_at(x, y):
    return box(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def ring_shapes(style):
    x1, y1, x2, y2 = RING
    width = RING_WIDTH
    if style == "polygon":
        return db.Region(box(*RING)) - db.Region(box(x1 + width, y1 + width, x2 - width, y2 - width))
    # four rectangles that touch exactly, or with the east side one grid step short of the north side
    short = 0.005 if style == "open" else 0
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width - short)]
    region = db.Region()
    for side in sides:
        region.insert(box(*side))
    return region


def stand_ins(layout):
    layer = layout.layer
    passing = layout.create_cell("ldo_pass")
    passing.shapes(layer(*ACTIV)).insert(box(0, 0, 8, 6))
    passing.shapes(layer(*GATPOLY)).insert(box(3.5, -0.3, 4.5, 6.3))
    passing.shapes(layer(*METAL1)).insert(box(0, 0, 8, 1))

    # a pmos diffusion, so that Activ and pSD inside NWell must not count as tap
    amp = layout.create_cell("ldo_amp")
    amp.shapes(layer(*NWELL)).insert(box(0, 0, 10, 8))
    amp.shapes(layer(*ACTIV)).insert(box(1, 1, 9, 7))
    amp.shapes(layer(*PSD)).insert(box(0.8, 0.8, 9.2, 7.2))
    amp.shapes(layer(*METAL1)).insert(box(1, 1, 9, 2))
    return passing, amp


def ldo_gds(path, ring="polygon", amp=True, amp_at=(22, 8), ring_via=True, hole=0.3, shields=None,
            plane_cut=None, metal4_extra=(), drop_labels=(), metal4=True, spare_top=False):
    layout = db.Layout()
    layout.dbu = DBU
    layer = layout.layer
    top = layout.create_cell("ldo")
    passing, stand_in = stand_ins(layout)
    top.insert(db.CellInstArray(passing.cell_index(), shift(8, 8)))

    # ldo_amp two levels down, moved by both instances
    if amp:
        core = layout.create_cell("ldo_core")
        core.insert(db.CellInstArray(stand_in.cell_index(), shift(2, 0)))
        top.insert(db.CellInstArray(core.cell_index(), shift(amp_at[0] - 2, amp_at[1])))
    else:
        layout.delete_cell(stand_in.cell_index())

    # guard ring, contacted on its west side and tied to the plane
    x1, y1, _, y2 = RING
    taps = ring_shapes(ring)
    top.shapes(layer(*ACTIV)).insert(taps)
    top.shapes(layer(*PSD)).insert(taps)
    for y in range(y1 + 1, y2 - 1):
        top.shapes(layer(*CONT)).insert(box(x1 + 0.17, y, x1 + 0.33, y + 0.16))
    top.shapes(layer(*METAL1)).insert(box(x1, y1, x1 + RING_WIDTH, PLANE[1] + 1))
    top.shapes(layer(*METAL2)).insert(box(x1, PLANE[1], x1 + RING_WIDTH, PLANE[1] + 1))
    if ring_via:
        top.shapes(layer(*VIA1)).insert(via_at(x1 + RING_WIDTH / 2, PLANE[1] + 0.5))
    top.shapes(layer(*VIA2)).insert(via_at(x1 + RING_WIDTH / 2, PLANE[1] + 0.5))

    # ground plane with a hole round each net's pad, and the drop on down to Metal2
    plane = db.Region(box(*PLANE))
    for name, boxes in NETS.items():
        x, y = boxes[0][:2]
        plane -= db.Region(box(x - hole, y - hole, x + PAD + hole, y + PAD + hole))
        for metal in (METAL3, METAL2):
            top.shapes(layer(*metal)).insert(box(x, y, x + PAD, y + PAD))
        for via in (VIA3, VIA2):
            top.shapes(layer(*via)).insert(via_at(x + PAD / 2, y + PAD / 2))
    if plane_cut is not None:
        plane -= db.Region(box(*plane_cut))
    top.shapes(layer(*METAL3)).insert(plane)
    if "VSS" not in drop_labels:
        top.shapes(layer(30, 25)).insert(db.Text("VSS", shift(1, 69)))

    # nets and their shields, each shield wire with a Via3 to the plane
    wires = dict(SHIELDS, **(shields or {}))
    if metal4:
        for name, boxes in NETS.items():
            for wire in boxes:
                top.shapes(layer(*METAL4)).insert(box(*wire))
        for boxes in wires.values():
            for wire in boxes:
                top.shapes(layer(*METAL4)).insert(box(*wire))
                top.shapes(layer(*VIA3)).insert(via_at((wire[0] + wire[2]) / 2, (wire[1] + wire[3]) / 2))
        for extra in metal4_extra:
            top.shapes(layer(*METAL4)).insert(box(*extra))
    for name, boxes in NETS.items():
        if name in drop_labels:
            continue
        x1, y1, x2, y2 = boxes[0]
        top.shapes(layer(*LABEL_LAYERS[name])).insert(db.Text(name, shift((x1 + x2) / 2, (y1 + y2) / 2)))

    if spare_top:
        layout.create_cell("spare").shapes(layer(*METAL1)).insert(box(0, 0, 1, 1))
    layout.write(str(path))
    return path
