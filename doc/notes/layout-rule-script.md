# Wide lines missed by the project's rule script

`layout/rules.py` measures LU.b and the wide-metal spacing rules (M1.e, M1.f,
Mn.e, Mn.f, TM2.bR) on the flattened top cell, beside the kit's KLayout DRC.
The layer numbers and derived layers follow SG13G2 Layout Rules, section 2 and
section 4.2. A gap that breaks a spacing rule is counted once per rule, and an
N+ part beyond 20 um of every substrate tie is counted once per part.

## Failure

The first version counted zero violations for two 0.5 um Metal1 lines at
0.20 um over 2 um, while a wide line beside a 0.16 um line was flagged.

## Cause

The wide lines were found by sizing the metal down and up by half the width,
and the gap was taken with a two-layer `separation_check` of the metal against
those wide lines. With shielding on, which is the default, the edge of the
facing wide line is hidden behind the metal edge that lies on top of it, so
the check never sees a pair of wide lines. A narrow neighbour has no wide edge
of its own, which is why that case still worked. Turning shielding off would
count gaps through a third line in between.

## Fix

The space is taken on the metal alone with `space_check`, which keeps
shielding correct and gives one symmetric edge pair per gap. A pair is kept
where one of its edges runs along the boundary of a wide line for more than
the rule's run, so a short wide stub on a narrow line does not count. Touching
markers are merged, so a gap with a step in one line counts once. The tests
`rules-2.1` (two wide lines) and `rules-3.6` (a step in one line) cover both
points.

## Other points

- LU.b flags every part of an N+ area that lies beyond 20 um, with the reach
  drawn as a 316-sided polygon. The kit's deck, as read, flags only N+ areas
  that do not touch the sized ties at all, so a long area whose far end is out
  of reach can pass there and fail here.
- The cap_cmim PCell joins its top plate to TopMetal1 through Vmim (129/0),
  not TopVia1, so the script requires a Vmim to land on MIM and TopMetal1.
- A cut shape that touches no layer it joins (Cont without Metal1, Via1
  without Metal2) stops the script with exit code 2. This is how a wrong
  layer map shows up, and without it a metal layer written under the wrong
  number would measure as zero violations.
