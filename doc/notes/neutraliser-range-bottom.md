# Neutraliser turns positive at the bottom of the range

At tt the first cut of `nic` gave -0.82 pF at 0.28 V but +2.9 pF at 0.08 V
(zin at 10 MHz, scratch AC runs of the first sizes, schematic).

## Cause

At 0.08 V the X and Z pull-downs (0.6 mA) have 80 mV across them and sit in
triode, with an output conductance of 3 mS to 5 mS whatever their size. X and
Z carry equal DC currents because their drains sit at the same voltage, but in
AC the Z drain follows the line while the X drain follows x, which lags the
line by w/w0. The conductance then injects g(v_in - v_x) into the line, which
is a positive capacitance of g/w0, well above 1 pF at the bottom of the range.

## Fix

- The signal range was moved up to 0.12 V to 0.52 V, above the knee.
- The pull-downs were widened from 80 um to 160 um, which moves the knee down.

## Still open

- The spread of the neutralised capacitance over the range is 0.19 pF at tt
  (`zin`, `cneg_spread_pf`, sign-off run of 2026-12-23, schematic), against a linearity budget of 20 fF, and Q at
  30 MHz falls to 2.9 at ss_hot at 0.12 V.
- The top of the moved range does not fit at ss_cold. The `window` bench there
  (schematic) gave 44 mV on the pair's tail, 28 mV on the buffer's source and a 10 mV
  follower offset.
- A lasting fix needs the X and Z output conductance taken out of the copy, or
  an input stage and buffer that allow a higher range.
