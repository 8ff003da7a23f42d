import math
import os
import sys

try:
    import klayout.db as db
except ImportError as error:
    print(f"check-layout: the klayout Python module is not installed ({error})")
    print("check-layout: FAIL, 1 faults")
    sys.exit(1)

# um
END_MAX = 1.0
SHIELD_GAP_MAX = 1.0
VIA_KEEPOUT = 1.0

SHIELD_METAL = "Metal4"
PLANE_METAL = "Metal3"

TOP = "ldo"
GUARDED = ("ldo_pass", "ldo_amp")
GROUND = "VSS"
SHIELDED = ("VREF", "FB", "FBA", "SENSE")

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)

# metal stack from the bottom, with the via above each metal
METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67), ("TopMetal1", 126)]
VIAS = [("Via1", 19), ("Via2", 29), ("Via3", 49), ("Via4", 66), ("TopVia1", 125)]
LABEL_DATATYPES = (25, 2)

NEEDED = [("Activ", ACTIV), ("pSD", PSD), ("Metal1", (8, 0)),
          (PLANE_METAL, (dict(METALS)[PLANE_METAL], 0)), (SHIELD_METAL, (dict(METALS)[SHIELD_METAL], 0))]

# the keep-out is swept with a polygon drawn round the circle, so it reaches at least VIA_KEEPOUT
CIRCLE_POINTS = 32


class LayoutError(Exception):
    pass


def read(path):
    if not os.path.exists(path):
        raise LayoutError(f"cannot read {path}: no such file")
    if not os.path.isfile(path):
        raise LayoutError(f"cannot read {path}: not a file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise LayoutError(f"{path} holds {len(tops)} top cells ({names}), not one")
    if tops[0].name != TOP:
        raise LayoutError(f"the top cell of {path} is {tops[0].name}, not {TOP}")
    return layout, tops[0]


def um(value, dbu):
    return f"{value * dbu:.3f}"


def at(point, dbu):
    return f"({um(point.x, dbu)}, {um(point.y, dbu)})"


def span(box, dbu):
    return f"from {at(box.p1, dbu)} to {at(box.p2, dbu)}"


def placements(layout, top):
    boxes, faults = {}, []
    for name in GUARDED:
        cell = layout.cell(name)
        if cell is None:
            faults.append(f"cell {name} is missing")
            continue
        found = []
        instances = top.begin_instances_rec()
        instances.targets = [cell.cell_index()]
        while not instances.at_end():
            found.append(cell.bbox().transformed(instances.trans() * instances.inst_trans()))
            instances.next()
        if len(found) != 1:
            faults.append(f"{name} is placed {len(found)} times in {TOP}, not once")
        elif cell.bbox().empty():
            faults.append(f"cell {name} is empty")
        else:
            boxes[name] = found[0]
    return boxes, faults


def labels(layout, top):
    found = {name: [] for name in (GROUND, *SHIELDED)}
    for metal, number in METALS:
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                if text.string in found:
                    found[text.string].append((metal, f"{number}/{datatype}", db.Point(text.x, text.y)))
    return found


def missing_layers(layout, top):
    faults = []
    for name, (number, datatype) in NEEDED:
        index = layout.find_layer(number, datatype)
        if index is None or top.begin_shapes_rec(index).at_end():
            faults.append(f"layer {name} ({number}/{datatype}) has no shapes")
    return faults


class Nets:
    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        for name, number in [*METALS, *VIAS]:
            self.layers[name] = self.l2n.make_layer(layout.layer(number, 0), name)
        activ = self.l2n.make_layer(layout.layer(*ACTIV), "Activ")
        psd = self.l2n.make_layer(layout.layer(*PSD), "pSD")
        nwell = self.l2n.make_layer(layout.layer(*NWELL), "NWell")
        # only the substrate tap conducts, so that transistor diffusions join no nets
        self.layers["tap"] = (activ & psd) - nwell
        self.l2n.register(self.layers["tap"], "tap")
        self.layers["Cont"] = self.l2n.make_layer(layout.layer(*CONT), "Cont")

        stack = ["tap", "Cont"]
        for (metal, _), (via, _) in zip(METALS, VIAS):
            stack += [metal, via]
        stack.append(METALS[-1][0])
        for name in stack:
            self.l2n.connect(self.layers[name])
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.extract_netlist()
        self.named = {}

    def attach(self, found, dbu):
        faults = []
        for name, places in found.items():
            if not places:
                faults.append(f"label {name} is missing from the top cell")
                continue
            self.named[name] = {}
            for metal, layer, point in places:
                net = self.l2n.probe_net(self.layers[metal], point)
                if net is None:
                    faults.append(f"label {name} at {at(point, dbu)} on {layer} is not on {metal}")
                else:
                    self.named[name][net.cluster_id] = net
        for name in SHIELDED:
            if name in self.named and self.named[name].keys() & self.named.get(GROUND, {}).keys():
                faults.append(f"{name} is on the {GROUND} net")
        return faults

    def shapes(self, name, layer):
        region = db.Region()
        for net in self.named[name].values():
            region += self.l2n.shapes_of_net(net, self.layers[layer], True)
        return region.merged()


def flat(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer)))


def check_ring(layout, top, nets, boxes):
    tap = (flat(layout, top, ACTIV) & flat(layout, top, PSD)) - flat(layout, top, NWELL)
    rings, partial = [], set()
    for polygon in tap.merged().each():
        for hole in range(polygon.holes()):
            opening = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            enclosed = {name for name, box in boxes.items() if (db.Region(box) - opening).is_empty()}
            if len(enclosed) == len(GUARDED):
                rings.append(polygon)
            else:
                partial |= enclosed
    both = " and ".join(GUARDED)
    if not rings:
        if partial:
            inside = " and ".join(name for name in GUARDED if name in partial)
            outside = " and ".join(name for name in GUARDED if name not in partial)
            return [f"{outside} is not inside the guard ring round {inside}"]
        return [f"guard ring is not closed: no substrate tap ring encloses {both}"]
    ground = nets.shapes(GROUND, "tap")
    if all((ground & db.Region(ring)).is_empty() for ring in rings):
        return [f"the guard ring round {both} is not on {GROUND}"]
    return []


def direction(edge):
    length = math.hypot(edge.dx(), edge.dy())
    return edge.dx() / length, edge.dy() / length


def step(x, y, scale):
    return db.Vector(round(x * scale), round(y * scale))


def zone(edge, reach):
    ux, uy = direction(edge)
    out = step(-uy, ux, reach)
    return db.Region(db.Polygon([edge.p1, edge.p2, edge.p2 + out, edge.p1 + out])), out


def facing(out):
    name = ("north" if out.y > 0 else "south" if out.y < 0 else "") + ("-" if out.x and out.y else "")
    return name + ("east" if out.x > 0 else "west" if out.x < 0 else "")


def check_sides(name, wire, level, ground, dbu):
    end = END_MAX / dbu
    # the zone reaches one database unit past the limit, so that a shield exactly at the limit counts
    reach = round(SHIELD_GAP_MAX / dbu) + 1
    near = level & wire.sized(2 * reach)
    shields = ground & near
    others = near - ground

    # rays from each side, and the band each side sees shielded
    sides = []
    bands = db.Region()
    for polygon in wire.each():
        for edge in polygon.each_edge():
            if edge.length() <= end:
                continue
            area, out = zone(edge, reach)
            behind = (others & area).minkowski_sum(db.Edge(db.Point(), db.Point() + out * 2))
            back = db.Edge(db.Point(), db.Point() - out * 2)
            bands += ((shields & area) - behind).minkowski_sum(back) & area
            sides.append((edge, area, out, behind, back))

    # near an inner corner the rays of one side run on between the next side and its shield, so
    # they count as shielded where they enter the band of another side
    faults = []
    for edge, area, out, behind, back in sides:
        cover = (((shields + bands) & area) - behind).minkowski_sum(back)
        # off-axis edges leave slivers of a database unit or two from rounding the zone
        least = 0 if edge.dx() == 0 or edge.dy() == 0 else 2
        bare = [piece for piece in db.Edges(edge).outside_part(cover).merged().each() if piece.length() > least]
        if bare:
            stretches = ", ".join(f"from {at(piece.p1, dbu)} to {at(piece.p2, dbu)}" for piece in bare)
            faults.append(f"{name} {SHIELD_METAL} {facing(out)} side from {at(edge.p1, dbu)} to {at(edge.p2, dbu)} "
                          f"has no shield {stretches}")
    return faults


def keepout(vias, dbu):
    radius = VIA_KEEPOUT / dbu / math.cos(math.pi / CIRCLE_POINTS)
    angles = [2 * math.pi * index / CIRCLE_POINTS for index in range(CIRCLE_POINTS)]
    circle = db.Polygon([db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle)))
                         for angle in angles])
    return vias.minkowski_sum(circle).merged()


def check_plane(name, wire, vias, plane, dbu):
    bare = (wire - keepout(vias, dbu)) - plane
    return [f"{name} {SHIELD_METAL} has no plane below {span(polygon.bbox(), dbu)}" for polygon in bare.each()]


def check_shields(layout, top, nets):
    dbu = layout.dbu
    level = flat(layout, top, (dict(METALS)[SHIELD_METAL], 0))
    ground = nets.shapes(GROUND, SHIELD_METAL)
    plane = nets.shapes(GROUND, PLANE_METAL)

    # vias from the plane level to the level above the wire
    metals = [metal for metal, _ in METALS]
    keepout_vias = [via for via, _ in VIAS[metals.index(PLANE_METAL):metals.index(SHIELD_METAL) + 1]]

    faults = []
    for name in SHIELDED:
        wire = nets.shapes(name, SHIELD_METAL)
        if wire.is_empty():
            faults.append(f"{name} has no {SHIELD_METAL}, so it is not routed between shields")
            continue
        faults += check_sides(name, wire, level, ground, dbu)
        vias = db.Region()
        for via in keepout_vias:
            vias += nets.shapes(name, via)
        faults += check_plane(name, wire, vias, plane, dbu)
    return faults


def check(path):
    layout, top = read(path)
    boxes, faults = placements(layout, top)
    found = labels(layout, top)
    faults += missing_layers(layout, top)

    # nets are traced on the flattened top cell
    top.flatten(-1, True)
    nets = Nets(layout, top)
    faults += nets.attach(found, layout.dbu)
    if faults:
        return faults

    return check_ring(layout, top, nets, boxes) + check_shields(layout, top, nets)


def main(argv):
    if len(argv) != 2 or argv[1].startswith("-"):
        print("usage: check_layout.py LDO_GDS", file=sys.stderr)
        return 2
    try:
        faults = check(argv[1])
    except LayoutError as error:
        faults = [str(error)]
    except Exception as error:
        faults = [f"the check stopped on {type(error).__name__}: {error}"]
    for fault in faults:
        print(f"check-layout: {fault}")
    if faults:
        print(f"check-layout: FAIL, {len(faults)} faults")
        return 1
    print("check-layout: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
