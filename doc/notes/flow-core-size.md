# Power grid stop on a small sequencer core

`th_seq` synthesises to 19 cells (421 um²). The first floorplans of the stock
ORFS run gave it a core of 40 um and then 50 um, and both stopped in the power
grid step before placement.

## Cause

The platform's own grid (`platforms/ihp-sg13g2/pdn.tcl`) lays its TopMetal1
and TopMetal2 straps 2.2 um wide at a 75.6 um pitch, starting 13.6 um into the
core. pdngen needs room for the first pair of straps and stopped with PDN-0185
("Insufficient width ... to add straps on layer TopMetal1") at core widths of
39.8 um and 49.4 um.

## Fix

The core now spans 20 um to 80 um in a 100 um die (`flow/config.mk`), which the
rows snap to 59.5 um by 56.7 um. Utilisation is 12.5% at the floorplan and 15%
at the end of the flow. We kept the platform's grid rather than writing one of
our own, so the sequencer has the stock power network, and the whole run still
takes about a minute.
