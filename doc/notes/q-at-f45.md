# q_at_f45 reads 0.60

At the -45 degree point of A(s) the neutraliser alone has Q = 1. A positive
capacitance C_par on `in` beside it turns that into
Q = |C_par - C/2| / (C/2), with C the neutralised capacitance.

We split the input of `ccii` at tt and 0.32 V by driving Y and Z separately
(a scratch AC deck at 10 MHz, 2026-12-23, schematic):

| part | capacitance |
|---|---|
| Z output (MZN and MZP drains and their overlaps) | 190 fF |
| Y input (bootstrapped pair gate) | 18 fF |
| wire estimate on `in` | 20 fF |
| C_par, total | 229 fF |
| C, the current copied into Z per volt on Y | 1376 fF |

This predicts Q = 0.67 at the -45 degree point. The `zin` bench reads 0.60 at
0.32 V, and 0.38 to 0.65 from 0.12 V to 0.52 V as the Z output capacitance
changes with the level (225 fF at 0.12 V). The cause is the Z stage's own drain
capacitance, mostly that of the wide pull-down MZN (160 um) and the pull-up MZP
(120 um).

The row needs C_par below 0.15 C, about 206 fF, so about 25 fF has to come off
the Z node. The fix lies in the Z stage: a PMOS cascode between MZP and `in`
(and the same in the X stage, so that the copy stays matched) replaces MZP's
wide drain with a small one. The extracted wiring of the drawn core replaces the
20 fF estimate. Neither is landed yet, so the row stays pending with its figure.
