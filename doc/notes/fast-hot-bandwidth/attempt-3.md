# Fast-hot range-bottom bandwidth, attempt 3: X and Z current 0.5

Record of one attempt at the row `bandwidth_fast_hot` (fast transistors,
1.32 V, 85 C, best-case passives, range bottom). The cause and the other
attempts are in doc/notes/fold-bias-fast-hot.md.

- Change: on top of the replica fold bias, the X and Z current at 0.5 of its
  value, the X and Z pull-downs 0.6 as wide, Rz 110 um long and C_c 20 um.
- Netlist: the extracted nic of the core before its redraw, with the device
  sizes edited in the netlist; `signoff sim`, 2026-12-25.
- Bandwidth, worst of the three tone centres: 94.8 MHz at fast, 1.32 V,
  85 C; 122.3 MHz at ff_cold.
- Phase margin at ff_cold: 55.6 deg.
- Settling (settled value 50 ns to 60 ns after the step): 10.3 ns at fast,
  1.32 V, 85 C; 19.5 ns at ss_hot; 22.2 ns at ss_cold, against at most 15 ns.
- At 0.5 of the current the X stage has about 0.23 mA at ss_hot (0.77 of
  typical) to charge C_L on the rising step. The design review estimated a
  peak of 0.25 mA to 0.27 mA for that step.
- Verdict: not landed. It reaches 90 MHz but fails settling at both slow
  corners.
