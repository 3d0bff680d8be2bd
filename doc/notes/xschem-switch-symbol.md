# Wrong port list on the switch netlist

The netlist of `switch` came out as `.subckt switch P M CP CM TABLE`, which
left the block unconnected in the channel, so the hold node floated.

## Cause

xschem's own device library has a `switch.sym` (an ideal switch), and it was
found ahead of the project's folder on the library path. xschem takes the top
subcircuit's ports from the symbol of the same name.

## Fix

The project has its own `xschem/switch.sym`, and the Makefile puts the
project's `xschem` folder first on the library path.
