# Conveyor latched with the line high

A first line-step run at tt (scratch, schematic `nic` with the 1 kOhm pixel and 2 pF)
started from an operating point with the line at 0.99 V and x at 1.19 V while
the pixel sat at 0.52 V.

## Cause

The circuit has a second stable state. With both pair inputs high the tail
starves, Comp falls, the X and Z pull-downs turn off, and Z's 0.6 mA source
lifts the line through the pixel's 1 kOhm, which holds the pair starved.

## Fix

An NMOS clamp from the supply to Comp, driven by x (`MR` in `ccii`, 2 um). It
is off over the signal range, where x stays below Comp plus a threshold. Once x
runs towards the supply it pulls Comp up, the pull-downs turn on and the line
returns. The `channel` bench starts with the line at the top of the range and
drives the pixel to the supply for one sample, and prints the error of the
second sample back (`recovery_mv`).
