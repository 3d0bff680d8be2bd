import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

layout = db.Layout()
layout.dbu = 0.001


def rectangle(cell, layer, left, bottom, right, top):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def case(name):
    return layout.create_cell(name)


# SUBSTRATE TIE AND N+ AREAS
# Every tie is a 1 um square of p+ active at the origin.
def tie(cell, contact=True):
    rectangle(cell, ACTIV, 0, 0, 1, 1)
    rectangle(cell, PSD, -0.03, -0.03, 1.03, 1.03)
    if contact:
        rectangle(cell, CONT, 0.42, 0.42, 0.58, 0.58)
        rectangle(cell, METAL1, 0.35, 0.35, 0.65, 0.65)


def nplus(cell, left, bottom, right, top):
    rectangle(cell, ACTIV, left, bottom, right, top)


cell = case("lu_near")
tie(cell)
nplus(cell, 5, 0, 19, 1)

cell = case("lu_edge")  # far edge exactly 20 um from the tie
tie(cell)
nplus(cell, 5, 0, 21, 1)

cell = case("lu_far_corner")  # far corner 15 um and 20 um away, 25 um in all
tie(cell)
nplus(cell, 6, 6, 16, 21)

cell = case("lu_far_edge")
tie(cell)
nplus(cell, 5, 0, 26, 1)

cell = case("lu_two_ties")  # 24 um from both ends at the middle
tie(cell)
nplus(cell, 2, 0, 48, 1)
child = case("tie_cell")
tie(child)
cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(49, 0))))

cell = case("lu_no_contact")
tie(cell, contact=False)
nplus(cell, 5, 0, 19, 1)

cell = case("lu_tie_in_nwell")
tie(cell)
rectangle(cell, NWELL, -0.5, -0.5, 1.5, 1.5)
nplus(cell, 5, 0, 19, 1)

cell = case("lu_nplus_in_nwell")
tie(cell)
nplus(cell, 5, 0, 40, 1)
rectangle(cell, NWELL, 4.5, -0.5, 40.5, 1.5)

cell = case("lu_no_nplus")
rectangle(cell, METAL1, 0, 0, 2, 0.16)


# WIDE-METAL SPACING
# Two lines of one width, one above the other, run from x = 0.
def pair(cell, layer, width, space, run, upper_width=None):
    rectangle(cell, layer, 0, 0, run, width)
    bottom = width + space
    rectangle(cell, layer, 0, bottom, run, bottom + (upper_width or width))


pair(case("m1_wide"), METAL1, 0.5, 0.20, 2)
pair(case("m1_short_run"), METAL1, 0.5, 0.20, 0.8)
pair(case("m1_run_at_limit"), METAL1, 0.5, 0.20, 1)
pair(case("m1_narrow"), METAL1, 0.3, 0.18, 2)
pair(case("m1_legal_space"), METAL1, 0.5, 0.22, 2)
pair(case("m1_just_wide"), METAL1, 0.35, 0.20, 2)
pair(case("m1_wide_beside_narrow"), METAL1, 0.5, 0.20, 2, upper_width=0.16)
pair(case("m1_huge"), METAL1, 12, 0.5, 12)

cell = case("m1_notch")  # one polygon, two 0.5 um arms round a 0.2 um slot
rectangle(cell, METAL1, 0, 0, 0.5, 2.5)
rectangle(cell, METAL1, 0.7, 0, 1.2, 2.5)
rectangle(cell, METAL1, 0, 2.5, 1.2, 3.0)

pair(case("m2_wide"), METAL2, 0.5, 0.22, 2)
pair(case("m2_legal_space"), METAL2, 0.5, 0.24, 2)
pair(case("m2_narrow"), METAL2, 0.39, 0.21, 2)
pair(case("m2_short_run"), METAL2, 0.5, 0.22, 0.8)

# A 0.2 um line with a 0.5 um stub below it, facing a 0.2 um line above
for name, stub in [("m2_short_stub", 0.9), ("m2_long_stub", 1.2)]:
    cell = case(name)
    rectangle(cell, METAL2, 0, 0, 2, 0.2)
    rectangle(cell, METAL2, 0, -0.3, stub, 0.2)
    rectangle(cell, METAL2, 0, 0.42, 2, 0.62)

cell = case("m2_three_lines")
pair(cell, METAL2, 0.5, 0.22, 2)
rectangle(cell, METAL2, 0, 1.44, 2, 1.94)

cell = case("m2_jog")  # 20 nm step halfway along the lower line
rectangle(cell, METAL2, 0, 0, 1.5, 0.5)
rectangle(cell, METAL2, 1.5, 0, 3, 0.52)
rectangle(cell, METAL2, 0, 0.72, 3, 1.22)

cell = case("m2_instances")  # two placements of one line cell
child = case("m2_line")
rectangle(child, METAL2, 0, 0, 2, 0.5)
cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(),
                              db.DVector(0, 0.72), db.DVector(), 2, 1))

cell = case("m45_wide")
pair(cell, METAL4, 0.5, 0.22, 2)
pair(cell, METAL5, 0.5, 0.22, 2)

pair(case("m3_huge"), METAL3, 12, 0.5, 12)
pair(case("m3_short_run"), METAL3, 12, 0.5, 9.5)
pair(case("m3_legal_space"), METAL3, 12, 0.6, 12)
pair(case("m3_run_at_limit"), METAL3, 12, 0.5, 10)
pair(case("m3_width_at_limit"), METAL3, 10, 0.5, 12)
pair(case("m3_huge_close"), METAL3, 12, 0.2, 12)

pair(case("tm2_wide"), TOPMETAL2, 6, 4, 60)
pair(case("tm2_short_run"), TOPMETAL2, 6, 4, 40)
pair(case("tm2_run_at_limit"), TOPMETAL2, 6, 4, 50)
pair(case("tm2_legal_space"), TOPMETAL2, 6, 5, 60)
pair(case("tm2_narrow"), TOPMETAL2, 5, 4, 60)

cell = case("tm2_inductor")
pair(cell, TOPMETAL2, 6, 4, 60)
rectangle(cell, IND, -5, -5, 65, 21)


# BOTH RULES
cell = case("both")
tie(cell)
nplus(cell, 5, 0, 26, 1)
rectangle(cell, METAL2, 0, 5, 2, 5.5)
rectangle(cell, METAL2, 0, 5.72, 2, 6.22)


# UNMEASURABLE
cell = case("via_without_metal2")
rectangle(cell, METAL1, 0, 0, 1, 1)
rectangle(cell, VIA1, 0.4, 0.4, 0.59, 0.59)

cell = case("contact_without_metal1")
tie(cell, contact=False)
rectangle(cell, CONT, 0.42, 0.42, 0.58, 0.58)
nplus(cell, 5, 0, 19, 1)

case("empty")


# FILES
folder = sys.argv[1]
path = os.path.join(folder, "rule_cases.gds")
layout.write(path)

with open(path, "rb") as source:
    data = source.read()
with open(os.path.join(folder, "truncated.gds"), "wb") as target:
    target.write(data[:len(data) // 2])
with open(os.path.join(folder, "garbled.gds"), "w") as target:
    target.write("this is not a stream file\n")
