# Range-bottom bandwidth at fast, 1.08 V, 85 C

At fast transistors, 1.08 V and 85 C with best-case passives, the `bw` bench
gave 89.2 MHz at the range bottom, against at least 90 MHz
(`signoff sim signoff/atinc.toml bw --corner ff_cold --at temp=85 --at vdd=1.08`,
extracted nic, landed design of 12e369b, 2026-12-25). This point is the
crossing "fast and hot at low supply" that the specification's ranges allow.
It held before the replica fold bias and the low-impedance bias lines. No row
ran there, because `bandwidth_fast_hot` ran at 1.32 V only. The row
`bandwidth_fast_hot_low` now runs it. Settling (11.1 ns) and `step_sample`
(0.09 mV) passed at that point.

## Cause

The `zin` bench at that point gives the neutraliser's capacitance (Im Y / w at
1 MHz) as -0.40 pF at 0.12 V, against -0.98 pF at 0.32 V. An operating point
of the schematic core there puts the X pull-down 48 mV below its knee at
0.12 V. Its drain conductance is 2.08 mS there, against 0.97 mS at 0.32 V.

The X and Z conductances cancel only as far as x follows the line. The
follower's lag turns what is left into positive capacitance on the line. As
an estimate, that capacitance is about g_ds C_c / g_m,pair. From the
operating point this gives 0.66 pF at 0.12 V and 0.28 pF at 0.32 V. The `zin`
difference between the two levels is 0.55 pF. No run separated the terms.

## Fix

MBN in `bias`, the copy of the reference that feeds the `vbx` line, went
from five to four and a half units of M1: 36 um / 1 um, 90 uA. The X and Z
stages now carry 10 % less current at every corner: a design value of
0.54 mA (519 uA at tt and 0.32 V on the schematic, against 574 uA), and 653 uA
against 721 uA at fast, 1.08 V, 85 C. The pull-down's conductance at
0.12 V is then 1.89 mS. Its margin only moves from -48 mV to -46 mV, but the
neutraliser gives -0.50 pF at 0.12 V. The nic layout is unchanged, because
`bias` is not drawn.

Candidates tried first on the schematic core at fast, 1.08 V, 85 C (`bw` and
`zin` benches on scratch netlists, 2026-12-25; 87.9 MHz and -0.42 pF before):

| change | bw | C at 0.12 V |
|---|---|---|
| fold cascodes M5, M6 twice as wide | not run | -0.42 pF |
| X and Z pull-downs 1.5 times as wide | not run | -0.32 pF |
| C_c 17 um (from 19 um) | 89.1 MHz | -0.45 pF |
| C_L 26 um (from 25 um) | 91.8 MHz | -0.49 pF |
| tail MT 64 um (from 56 um) | 87.2 MHz | -0.49 pF |
| X and Z sources 0.9 as wide | 91.9 MHz | -0.53 pF |

The wider pull-downs put their own drain capacitance on the line. C_L and
C_c change the neutraliser at every level and leave the cause. A lower X and
Z current acts on the pull-downs themselves, so the landed change takes it
from the bias line rather than from the drawn sources.

## Figures

All figures below are scratch runs of `signoff sim` on 2026-12-25. "Before"
is the design of 12e369b and "after" is 6464b02. The extracted runs use the
extracted nic with the schematic bias, switch and buffer. The schematic runs
use `--schematic`. "fast hot" is ff_cold at 85 C, at the supply named.

| row | netlist | tt | ss_hot | ss_cold | ff_cold | fast hot 1.08 V | fast hot 1.2 V | fast hot 1.32 V |
|---|---|---|---|---|---|---|---|---|
| bandwidth, MHz | extracted, before | 103.7 | 104.6 | 113.4 | 92.3 | 89.2 | 70.9 | 44.6 |
| | extracted, after | 108.5 | 108.4 | 116.2 | 97.4 | 92.8 | 75.5 | 51.2 |
| | schematic, before | 101.9 | 103.6 | 113.5 | 90.9 | 87.9 | 70.7 | 44.9 |
| | schematic, after | 106.3 | 107.2 | 116.9 | 95.5 | 91.7 | 75.1 | 51.5 |
| settling, ns | extracted, before | 11.40 | 11.11 | 13.68 | 9.41 | 11.10 | | 14.16 |
| | extracted, after | 11.31 | 12.94 | 14.39 | 9.37 | 11.03 | | 12.40 |
| | schematic, before | 11.61 | 12.13 | 11.39 | 9.32 | | | 14.54 |
| | schematic, after | 11.54 | 11.36 | 10.67 | 9.30 | | | 12.89 |
| Q at 30 MHz | extracted, before | 7.57 | 3.54 | 2.67 | 2.00 | 2.14 | | |
| | extracted, after | 7.61 | 3.70 | 2.83 | 2.32 | 4.50 | | |
| | schematic, before | 8.92 | 3.94 | 2.89 | 2.11 | 2.00 | | |
| | schematic, after | 8.91 | 4.11 | 3.07 | 2.45 | 3.80 | | |
| phase margin, deg | extracted, before | 64.9 | 70.9 | 66.5 | 59.2 | | | |
| | extracted, after | 63.1 | 69.0 | 64.6 | 57.4 | | | |
| | schematic, before | 74.1 | 80.1 | 74.7 | 68.1 | | | |
| | schematic, after | 72.2 | 78.2 | 72.8 | 66.3 | | | |
| step_sample, mV | extracted, before | 0.06 | 0.54 | 0.60 | 0.05 | 0.09 | | |
| | extracted, after | 0.06 | 0.69 | 0.83 | 0.06 | 0.08 | | |
| | schematic, before | 0.06 | 0.47 | 0.54 | 0.06 | | | |
| | schematic, after | 0.06 | 0.52 | 0.64 | did not run | | | |
| function, mV | extracted, before | 1.10 | 5.06 | 5.34 | 4.06 | 3.41 | | |
| | extracted, after | 0.85 | 4.50 | 5.09 | 3.83 | 2.68 | | |
| overdrive recovery, mV | extracted, before | 0.26 | 2.71 | 2.72 | 2.21 | 0.94 | | |
| | extracted, after | 0.15 | 2.42 | 2.48 | 2.16 | 0.65 | | |
| net_cap, pF | extracted, before | 0.84 | 0.76 | 0.67 | 0.93 | | | |
| | extracted, after | 0.81 | 0.73 | 0.65 | 0.92 | | | |
| sfdr, dB | extracted, before | 44.8 | 43.5 | 48.8 | 44.6 | | | |
| | extracted, after | 45.4 | 44.1 | 49.6 | 45.4 | | | |
| model against transistors, % | extracted, before | 3.5 | 3.2 | 6.4 | 2.8 | | | |
| | extracted, after | 4.1 | 3.2 | 7.0 | 3.3 | | | |

The extracted "before" figures at the four corners, including
`settle_fast_hot`, come from the sign-off run of `.ci/run` on a clean clone
of d9ff189, whose circuit is that of 12e369b. The fast-hot bandwidths before
are the scratch runs above. At the four corners after the change, hold error
(at most 0.27 mV), start-up (at least 0.77), power (2.27 mW against 2.41 mW),
column offset (15.5 mV at 1 sigma against 16.7 mV) and powerup (at most
4.33 mV against 4.89 mV) were also run, extracted. The schematic `channel` run
at ff_cold after the change stopped with an ngspice error ("time reversal" in
the Icarus shim), and the extracted run at that corner passed.

Neutraliser capacitance (Im Y / w at 1 MHz, pF), `zin` bench, extracted,
before and after, at each level:

| corner | 0.12 V | 0.22 V | 0.32 V | 0.42 V | 0.52 V |
|---|---|---|---|---|---|
| tt | -0.81, -0.88 | -1.11, -1.14 | -1.17, -1.19 | -1.21, -1.23 | -1.22, -1.24 |
| ss_hot | -0.87, -0.95 | -1.18, -1.21 | -1.25, -1.28 | -1.29, -1.32 | -1.25, -1.29 |
| ss_cold | -1.17, -1.22 | -1.31, -1.34 | -1.35, -1.37 | -1.38, -1.40 | -1.31, -1.35 |
| ff_cold | -0.73, -0.80 | -1.04, -1.06 | -1.09, -1.11 | -1.12, -1.14 | -1.13, -1.14 |
| fast hot 1.08 V | -0.40, -0.50 | -0.89, -0.93 | -0.98, -1.01 | -1.02, -1.05 | -1.03, -1.06 |

## What it costs

The rising step at the slow corners is slower on the extracted core: 14.4 ns
at ss_cold against 13.7 ns, and 12.9 ns at ss_hot against 11.1 ns. The
first-sample error after a full-scale step at ss_cold rises from 0.60 mV to
0.83 mV. Phase margin falls by about 2 degrees at each corner. Each of these
rows still holds. At 1.2 V and 1.32 V at fast and hot, the range bottom
still misses 90 MHz. The cause is the same there (doc/notes/fold-bias-fast-hot.md).
