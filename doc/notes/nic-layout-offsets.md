# Strips and pads off the row in the drawn core

`layout/nic.tcl` places every MOS of `nic` as units from Magic's `sg13_lv_nmos`
and `sg13_lv_pmos` generators and wires their contact strips to Metal2 tracks
that run along each row. Metal3 trunks join the rows, and Metal4 jumpers reach
the cap_cmim plates.

## Failure

The first run of the script gave 216 Magic DRC errors: Metal1 spacing of
0.09 um between the drain strips of M2 and the xs gate strip in the input
pair, and vias on the 2 um strips of M7 and M8 that stuck out of the strip by
0.015 um. Every other row was clean.

## Cause

A unit drawn with gate contacts on one side only (`topc 1 botc 0` or the
reverse) is not centred on its origin. The generator shifts the diffusion and
its strips by 0.095 um away from the contacts. The wide rows had enough margin
to hide this. The input pair has its two gates on opposite sides, and the
mirror's strips are only 1.86 um long, so there the offset broke the rules.

## Fix

Each unit is placed 0.095 um towards its gate contacts (`offset` in the
script), so its diffusion is centred on the row again and the track and gate
strip positions hold for both sides. After this Magic's DRC, the kit's
KLayout deck and `layout/rules.py` report no violation.

## Second failure

The first LVS run reported x shorted to vbp and vdd. A vertical Metal4 piece
that brought vbp to the top plate of CP crossed the Metal4 jumpers of x and
vdd. The vbp jumper now runs above the x and vdd jumpers and reaches CP
through a TopMetal1 tab from the top of the plate, so no Metal4 crosses
another.
