import math
import os
import sys

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
IND = (27, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

NAMES = {
    ACTIV: "Activ", GATPOLY: "GatPoly", CONT: "Cont", METAL1: "Metal1",
    METAL2: "Metal2", VIA1: "Via1", VIA2: "Via2", METAL3: "Metal3",
    MIM: "MIM", VIA3: "Via3", METAL4: "Metal4", VIA4: "Via4",
    METAL5: "Metal5", TOPVIA1: "TopVia1", TOPMETAL1: "TopMetal1",
    TOPVIA2: "TopVia2", TOPMETAL2: "TopMetal2", VMIM: "Vmim",
}

# RULES
TIE_REACH = 20.0  # LU.b, um

# rule, layer, minimum space, line wider than, parallel run above (um)
WIDE_SPACING = [
    ("M1.e", METAL1, 0.22, 0.3, 1.0),
    ("M1.f", METAL1, 0.6, 10.0, 10.0),
    ("Mn.e", METAL2, 0.24, 0.39, 1.0),
    ("Mn.f", METAL2, 0.6, 10.0, 10.0),
    ("Mn.e", METAL3, 0.24, 0.39, 1.0),
    ("Mn.f", METAL3, 0.6, 10.0, 10.0),
    ("Mn.e", METAL4, 0.24, 0.39, 1.0),
    ("Mn.f", METAL4, 0.6, 10.0, 10.0),
    ("Mn.e", METAL5, 0.24, 0.39, 1.0),
    ("Mn.f", METAL5, 0.6, 10.0, 10.0),
    ("TM2.bR", TOPMETAL2, 5.0, 5.0, 50.0),
]

# A cut that touches none of the layers of one group means the layer is
# missing there, most often from a wrong layer map, and nothing on it can be
# measured.
LANDINGS = [
    (CONT, [[METAL1], [ACTIV, GATPOLY]]),
    (VIA1, [[METAL1], [METAL2]]),
    (VIA2, [[METAL2], [METAL3]]),
    (VIA3, [[METAL3], [METAL4]]),
    (VIA4, [[METAL4], [METAL5]]),
    (TOPVIA1, [[METAL5], [TOPMETAL1]]),
    (VMIM, [[MIM], [TOPMETAL1]]),
    (TOPVIA2, [[TOPMETAL1], [TOPMETAL2]]),
]


class Unmeasurable(Exception):
    pass


def to_dbu(value, dbu, what):
    count = value / dbu
    if abs(count - round(count)) > 1e-6:
        raise Unmeasurable(f"database unit {dbu} um does not resolve {what} of {value} um")
    return int(round(count))


def um(value, dbu):
    return f"{value * dbu:.3f}"


# INPUT
def load(path, name):
    if not os.path.isfile(path):
        raise Unmeasurable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unmeasurable(f"{path}: cannot be read ({str(error).strip()})")
    cell = layout.cell(name)
    if cell is None:
        raise Unmeasurable(f"{path}: no cell named {name}")
    return layout, cell


def flatten(layout, cell):
    layers = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        shapes = db.Region(cell.begin_shapes_rec(index))
        shapes.merge()
        if key in layers:
            layers[key] += shapes
            layers[key].merge()
        else:
            layers[key] = shapes
    return layers


def check_landings(layers, dbu):
    for cut, groups in LANDINGS:
        shapes = layers.get(cut, db.Region())
        for group in groups:
            landing = db.Region()
            for key in group:
                landing += layers.get(key, db.Region())
            stray = shapes.not_interacting(landing)
            if not stray.is_empty():
                where = stray.bbox().center()
                wanted = " or ".join(NAMES[key] for key in group)
                raise Unmeasurable(
                    f"{stray.count()} {NAMES[cut]} shapes touch no {wanted}, "
                    f"first near {um(where.x, dbu)} {um(where.y, dbu)} um; check the layer map")


# LU.B
def circle(radius):
    # The polygon has enough vertices to fall inside the circle by about one
    # database unit, so LU.b flags nothing nearer to a tie than 20 um less 1 nm.
    count = math.ceil(math.pi / math.acos(1 - 1 / radius))
    count = 4 * math.ceil(count / 4)
    points = [db.Point(round(radius * math.cos(2 * math.pi * step / count)),
                       round(radius * math.sin(2 * math.pi * step / count)))
              for step in range(count)]
    return db.Polygon(points)


def latchup(layers, dbu):
    def get(key):
        return layers.get(key, db.Region())

    # derived layers of SG13G2 Layout Rules, section 4.2
    wells = get(NWELL) + get(PWELL_BLOCK)
    nplus = get(ACTIV) - get(PSD) - get(NSD_BLOCK)
    pplus = get(ACTIV) & get(PSD)
    nplus_pwell = ((nplus - wells) + (nplus & get(PWELL))).merged()
    pplus_pwell = ((pplus - wells) + (pplus & get(PWELL))).merged()

    contacts = get(CONT) & pplus_pwell & get(METAL1)
    ties = pplus_pwell.interacting(contacts)

    reach = to_dbu(TIE_REACH, dbu, "the LU.b distance")
    covered = ties.minkowski_sum(circle(reach)) if not ties.is_empty() else db.Region()
    parts = (nplus_pwell - covered).merged()

    if ties.is_empty():
        reason = "no substrate tie in the cell"
    else:
        reason = f"beyond {TIE_REACH:g} um of every substrate tie"
    findings = []
    for part in parts.each():
        box = part.bbox()
        findings.append((box.center().x, box.center().y,
                         f"LU.b at {um(box.center().x, dbu)} {um(box.center().y, dbu)} um: "
                         f"N+ active in PWell from {um(box.left, dbu)} {um(box.bottom, dbu)} "
                         f"to {um(box.right, dbu)} {um(box.top, dbu)} um, {reason}"))
    findings.sort()
    return nplus_pwell.is_empty(), [text for _, _, text in findings]


# WIDE-METAL SPACING
def wide_spacing(layers, dbu):
    findings = []
    for rule, key, space, width, run in WIDE_SPACING:
        metal = layers.get(key, db.Region())
        if metal.is_empty():
            continue
        lines = metal - layers.get(IND, db.Region()) if key == TOPMETAL2 else metal

        half = to_dbu(width / 2, dbu, f"half the {rule} width")
        wide = lines.sized(-half).sized(half) & lines
        if wide.is_empty():
            continue

        # A two-layer separation check against the wide lines misses two
        # wide lines facing each other, because each wide edge is shielded
        # by the metal edge on top of it. The space is taken on the metal
        # alone, and a gap is kept where one side runs along a wide line.
        minimum = to_dbu(run, dbu, f"the {rule} run") + 1
        pairs = metal.space_check(to_dbu(space, dbu, f"the {rule} space"), False,
                                  db.Metrics.Projection, None, minimum, None)
        boundary = wide.edges()
        kept = []
        for pair in pairs.each():
            beside = db.Edges([pair.first, pair.second]) & boundary
            runs = [edge.length() for edge in beside.each()]
            if runs and max(runs) >= minimum:
                kept.append((pair, max(runs)))
        if not kept:
            continue

        markers = db.Region()
        for pair, _ in kept:
            markers.insert(pair.polygon(0))
        for marker in markers.merged().each():
            box = marker.bbox()
            inside = [(pair, length) for pair, length in kept if pair.bbox().overlaps(box)]
            gap = min(pair.distance() for pair, _ in inside)
            length = max(length for _, length in inside)
            findings.append((rule, NAMES[key], box.center().x, box.center().y,
                             f"{rule} at {um(box.center().x, dbu)} {um(box.center().y, dbu)} um: "
                             f"{NAMES[key]} space {um(gap, dbu)} um beside {um(length, dbu)} um of a line "
                             f"wider than {width:g} um, {space:g} um needed"))
    findings.sort()
    return [finding[-1] for finding in findings]


# MAIN
def main(arguments):
    if len(arguments) != 2:
        raise Unmeasurable("usage: rules.py FILE.gds TOPCELL")
    layout, cell = load(*arguments)
    dbu = layout.dbu
    layers = flatten(layout, cell)
    if all(shapes.is_empty() for shapes in layers.values()):
        raise Unmeasurable(f"cell {cell.name} holds no shapes")
    check_landings(layers, dbu)

    no_nplus, latchup_findings = latchup(layers, dbu)
    spacing_findings = wide_spacing(layers, dbu)

    print(f"lu_b_violations = {len(latchup_findings)}")
    print(f"wide_space_violations = {len(spacing_findings)}")
    if no_nplus:
        print("LU.b: the cell has no N+ active in PWell, so the count of zero holds without a tie")
    for line in latchup_findings + spacing_findings:
        print(line)
    return 1 if latchup_findings or spacing_findings else 0


if __name__ == "__main__":
    try:
        code = main(sys.argv[1:])
    except Unmeasurable as error:
        print(f"rules: {error}", file=sys.stderr)
        code = 2
    except Exception as error:
        print(f"rules: cannot measure, {type(error).__name__}: {error}", file=sys.stderr)
        code = 2
    sys.exit(code)
