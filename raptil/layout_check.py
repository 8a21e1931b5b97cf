# ------------------------------------------------------------------------------
# layout_check.py   Guard rings and keep-out of the slice
# ------------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from raptil.kits import get_kit

TOP_CELL     = "sar_slice"
DRIVER_CELL  = "sar_drivers"
OUTER_RING   = "comparator_n_ring"
KEEP_OUT_UM  = 10.0

RING_LAYERS   = ("tap", "psdm", "nsdm", "nwell")
DEVICE_LAYERS = ("diff", "poly")


class LayoutCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class RingRule:
    name:    str
    cell:    str
    implant: str
    well:    str = None


RINGS = (
    RingRule("comparator_p_ring", "sar_comparator", "psdm"),
    RingRule("comparator_n_ring", "sar_comparator", "nsdm", "nwell"),
    RingRule("driver_p_ring",     "sar_drivers",    "psdm"),
)


@dataclass
class Ring:
    name:   str
    status: str
    box:    tuple = None
    region: kdb.Region = field(default_factory=kdb.Region)


@dataclass
class Report:
    rings:        list
    dbu:          float
    limit_dbu:    int
    keep_out_dbu: int = None

    @property
    def keep_out_um(self):
        return None if self.keep_out_dbu is None else self.keep_out_dbu * self.dbu

    @property
    def limit_um(self):
        return self.limit_dbu * self.dbu

    @property
    def passed(self):
        rings_closed = all(ring.status == "closed" for ring in self.rings)
        return rings_closed and self.keep_out_dbu is not None and self.keep_out_dbu >= self.limit_dbu

    def lines(self):
        places = decimals(self.dbu)
        lines = []
        for ring in self.rings:
            box = "none" if ring.box is None else " ".join(f"{value:.{places}f}" for value in ring.box)
            lines.append(f"{ring.name}: {ring.status}, box_um = {box}")
        distance = "unmeasured" if self.keep_out_dbu is None else f"{self.keep_out_um:.{places}f}"
        lines.append(f"keep_out_um = {distance} (at least {self.limit_um:g})")
        lines.append("LAYOUT CHECK PASS" if self.passed else "LAYOUT CHECK FAIL")
        return lines


def decimals(dbu):
    return max(0, math.ceil(-math.log10(dbu) - 1e-9))


# ------------------------------------------------------------------------------
# Exact distance
# ------------------------------------------------------------------------------

def point_gap2(point, edge):
    """Squared distance from a point to a segment in dbu^2, rounded down."""
    dx, dy = edge.dx(), edge.dy()
    wx, wy = point.x - edge.p1.x, point.y - edge.p1.y
    length2 = dx * dx + dy * dy
    along = wx * dx + wy * dy
    if length2 == 0 or along <= 0:
        return wx * wx + wy * wy
    if along >= length2:
        return (point.x - edge.p2.x) ** 2 + (point.y - edge.p2.y) ** 2
    cross = dx * wy - dy * wx
    return cross * cross // length2


def edge_gap2(edge, other):
    if edge.intersects(other):
        return 0
    return min(point_gap2(edge.p1, other), point_gap2(edge.p2, other),
               point_gap2(other.p1, edge), point_gap2(other.p2, edge))


def box_gap2(box, other):
    dx = max(0, other.left - box.right, box.left - other.right)
    dy = max(0, other.bottom - box.top, box.bottom - other.top)
    return dx * dx + dy * dy


def least_distance_dbu(region_a, region_b):
    """Least Euclidean distance between two regions in dbu, rounded down,
    so that it reaches a limit in whole dbu exactly when the true distance does."""
    if region_a.is_empty() or region_b.is_empty():
        raise LayoutCheckError("cannot measure a distance to an empty region")
    merged_a, merged_b = region_a.merged(), region_b.merged()
    if not (merged_a & merged_b).is_empty():
        return 0

    polygons_a = [(polygon.bbox(), list(polygon.each_edge())) for polygon in merged_a.each()]
    polygons_b = [(polygon.bbox(), list(polygon.each_edge())) for polygon in merged_b.each()]
    pairs = sorted(((box_gap2(box_a, box_b), index_a, index_b)
                    for index_a, (box_a, _) in enumerate(polygons_a)
                    for index_b, (box_b, _) in enumerate(polygons_b)))

    best = None
    for bound, index_a, index_b in pairs:
        if best is not None and bound > best:
            break
        for edge in polygons_a[index_a][1]:
            for other in polygons_b[index_b][1]:
                gap2 = edge_gap2(edge, other)
                if best is None or gap2 < best:
                    best = gap2
    return math.isqrt(best)


def least_distance(region_a, region_b, dbu=None):
    """Least Euclidean distance between two regions in um, rounded down to the dbu."""
    dbu = get_kit("sky130").DBU if dbu is None else dbu
    return least_distance_dbu(region_a, region_b) * dbu


# ------------------------------------------------------------------------------
# Cells and layers
# ------------------------------------------------------------------------------

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"{path}: no such GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"{path}: cannot be read: {error}") from None
    return layout


def placement(layout, top, name):
    """Transformation of the one instance of a cell in the top cell."""
    cell = layout.cell(name)
    if cell is None:
        raise LayoutCheckError(f"the layout holds no cell {name}")
    placements = [trans for instance in top.each_inst() if instance.cell_index == cell.cell_index()
                  for trans in instance.cell_inst.each_cplx_trans()]
    if len(placements) != 1:
        raise LayoutCheckError(f"{top.name} places {len(placements)} instances of {name}, not one")
    return cell, placements[0]


def layer_shapes(layout, cell, trans, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).transformed(trans).merged()


def check_ring_layers(layout, top, kit):
    unit = kdb.ICplxTrans()
    absent = [name for name in RING_LAYERS if layer_shapes(layout, top, unit, kit.LAYERS[name]).is_empty()]
    if absent:
        names = ", ".join(f"{name} {'/'.join(map(str, kit.LAYERS[name]))}" for name in absent)
        raise LayoutCheckError(f"{top.name} holds no shapes on the ring layers {names}")


def cell_layers(layout, top, name, kit):
    """Ring and device layers of one placed cell, in the top cell's coordinates."""
    cell, trans = placement(layout, top, name)
    shapes = {layer: layer_shapes(layout, cell, trans, kit.LAYERS[layer])
              for layer in RING_LAYERS + DEVICE_LAYERS}
    if (shapes["diff"] + shapes["poly"]).is_empty():
        raise LayoutCheckError(f"{name} holds no diff or poly, so its rings guard nothing")
    return shapes


def driver_shapes(layout, top, kit):
    """Every drawn shape of the driver strip, in the top cell's coordinates."""
    cell, trans = placement(layout, top, DRIVER_CELL)
    region = kdb.Region()

    # Leave out the boundary layer: it is the cell's bounding box, and
    # measuring to it would turn the check back into a box distance.
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) != kit.LAYERS["boundary"]:
            region += kdb.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise LayoutCheckError(f"{DRIVER_CELL} holds no shapes")
    return region.transformed(trans).merged()


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

def holds(loop, others, devices):
    """Whether the hole of a loop holds every device shape and every tap
    other than the rings around the loop."""
    hole = loop.hulls() - loop
    if hole.is_empty() or not (devices - hole).is_empty():
        return False

    # A ring around this one is told by its extent and not by its hole, so
    # that a gap in an outer ring is reported on that ring alone.
    extent = loop.bbox()
    return all(tap.bbox() + extent == tap.bbox() for tap in others.not_inside(hole).each())


def find_ring(rule, shapes, dbu):
    """The ring of a cell: closed when its hole holds the whole cell, open
    when it spans the cell's devices but holds them in no hole, else missing."""
    loops = shapes["tap"] & shapes[rule.implant]
    if rule.well:
        loops &= shapes[rule.well]
    devices = shapes["diff"] + shapes["poly"]
    extent = devices.bbox()

    closed, spanning = [], []
    for polygon in loops.each():
        loop = kdb.Region(polygon)
        tap = shapes["tap"].interacting(loop)
        if holds(loop, shapes["tap"].not_interacting(loop), devices):
            closed.append(tap)
        elif polygon.bbox() + extent == polygon.bbox():
            spanning.append(tap)

    for status, found in (("closed", closed), ("open", spanning)):
        if found:
            tap = max(found, key=lambda region: region.hulls().area())
            box = tap.bbox().to_dtype(dbu)
            return Ring(rule.name, status, (box.left, box.bottom, box.right, box.top), tap)
    return Ring(rule.name, "missing")


def outer_boundary(ring, shapes):
    """The N-well ring's tap loop with the well under it, holes filled."""
    return (ring.region + shapes["nwell"].interacting(ring.region)).merged().hulls()


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def check(path, top=TOP_CELL, kit=None):
    """Rings and keep-out of a slice GDS. Raises LayoutCheckError when the
    file, its top cell, an instance or the ring layers are missing."""
    kit = get_kit("sky130") if kit is None else kit
    layout = read_layout(path)
    top_cell = layout.cell(top)
    if top_cell is None:
        cells = ", ".join(sorted(cell.name for cell in layout.each_cell())) or "none"
        raise LayoutCheckError(f"{path}: no top cell {top} (cells: {cells})")

    # instances and layers
    names = dict.fromkeys(rule.cell for rule in RINGS)
    for name in names:
        placement(layout, top_cell, name)
    check_ring_layers(layout, top_cell, kit)
    shapes = {name: cell_layers(layout, top_cell, name, kit) for name in names}

    # rings
    rings = [find_ring(rule, shapes[rule.cell], layout.dbu) for rule in RINGS]
    report = Report(rings, layout.dbu, round(KEEP_OUT_UM / layout.dbu))

    # keep-out
    for rule, ring in zip(RINGS, rings):
        if rule.name == OUTER_RING and ring.status != "missing":
            outer = outer_boundary(ring, shapes[rule.cell])
            report.keep_out_dbu = least_distance_dbu(outer, driver_shapes(layout, top_cell, kit))
    return report


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m raptil.layout_check <sar_slice.gds>")
        print("LAYOUT CHECK FAIL")
        return 2
    try:
        report = check(argv[0])
    except LayoutCheckError as error:
        print(f"error: {error}")
        print("LAYOUT CHECK FAIL")
        return 2
    print("\n".join(report.lines()))
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
