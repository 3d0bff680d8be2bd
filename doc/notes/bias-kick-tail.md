# Slow tail after a falling step

After a full-scale falling step at tt the line kept moving by about 1.6 mV over
100 ns (scratch line-step run of the first cut, schematic).

## Cause

The swing of the X and Z drains couples through the gate-drain capacitance of
the wide current sources into vbp and vbn. The bias block's diodes recover
them slowly, and the X, Z and tail currents drift with them.

## Fix

Local 1.35 pF cap_cmim decoupling on vbp (to vdd) and vbn (to vss) inside
`ccii`. In the same scratch run the tail after both steps fell to 0.5 mV, constant from 10 ns to 17 ns
after the step.
