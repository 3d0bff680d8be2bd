# Atinc

Atinc is the track-and-hold front end of one column of an image-sensor readout
on IHP SG13G2. The pixel drives a column line of 2 pF through about 1 kOhm,
which alone would take 16 ns to settle a 0.4 V step to 1 mV. A class-A CCII+
in negative impedance converter connection, loaded by a cap_cmim, puts about
-1.1 pF to -1.4 pF on the line at mid-range (Im Y / w at 30 MHz from the
`zin` bench at 0.32 V, extracted nic, sign-off run of the results below) and
cancels about half of it. Toward the range bottom the figure moves away from
that, because the X and Z pull-downs reach their knee there. A bootstrapped
NMOS switch samples the line onto a 0.5 pF hold node, and a PMOS source follower at
40 uA drives the column converter's 1 pF sampling capacitor. A small
SystemVerilog sequencer makes the track phase from the 60 MHz chip clock, so
the channel runs at 30 MS/s from a single 1.2 V supply. The neutraliser core
(`nic`) is drawn, and every row runs with its extraction.

The neutraliser is the technique that sets the design apart. A CCII+ with Y
and Z joined at the line and C_L at X gives Z_IN = -Z_L (1 + jw/w0), where w0
is the bandwidth of the conveyor's follower, so the neutraliser carries a
negative resistance of 1/(w0 C) and its Q is w0/w ("Parasitic Resistance in
Non-Foster Circuits Caused by Current Conveyor Frequency Response", IEEE
SoutheastCon 2014, Section II). On our transistors the relation does not hold
yet. The row that checks it, Q at the -45 degree point of A(s), reads 0.41 at
tt against 0.7 to 1.4 in the sign-off run of the results below, because the
Z stage's own drain capacitance sits on the line beside the neutraliser
(doc/notes/q-at-f45.md).

## Block diagram

```
              1k     col                          hold
  pixel ---/\/\/---+-------------+---[ switch ]---+----[ buffer ]---> out (1 pF)
                   |             |       |        |      PMOS SF
                  2 pF      in [ nic ]   trk    0.5 pF
                   |           x --+             (in switch)
                  vss              |
                               C_L 1 pF
  [ bias ] --> vbn, vbt, vbx, vbcn (nic), vbp (buffer)
  clk 60 MHz, rst_n --> [ th_seq ] --> trk, valid
```

| block | kind | function |
|---|---|---|
| `bias` | xschem | beta multiplier on rsil, 20 uA reference, start-up released by vbn; fold cascode bias `vbcn` from a replica on rsil; low-impedance copies `vbx` (90 uA, X and Z sources) and `vbt` (40 uA, tail) |
| `ccii` | xschem | PMOS pair into a folded cascode, class-A X and Z stages at 0.54 mA, RC compensation from Comp to x (0.55 pF), recovery clamp from x into fold2 |
| `nic` | xschem, drawn | `ccii` with Y and Z on the line and a 1 pF cap_cmim at x; the drawn core (layout/nic.tcl, Magic) |
| `switch` | xschem | bootstrapped 2.8 um NMOS, bootstrapped half-size dummy, clock buffers, 0.475 pF hold cap_cmim |
| `buffer` | xschem | PMOS source follower at 40 uA from a low-density local mirror, well tied to its source |
| `channel` | SPICE | joins the blocks, with estimated wire loads |
| `th_seq` | SystemVerilog | track phase and `valid`, run in ngspice through d_cosim and Icarus |

Every MOS of a schematic takes its junction areas and perimeters from the
kit's subcircuit, which computes them from w and ng. `nic` runs from Magic's
extraction of the drawn core (capacitance only), with its own areas and wiring.
The nets between blocks carry estimated wire loads at the channel level. The
schematics are drawn with wires, and doc/schematic_png.sh makes the pictures
under doc/img.

The benches that sample (`channel`, `sfdr`, `hold`, `power`, `powerup`) run
`th_seq` through d_cosim. The benches that need one fixed phase or a long track
(`settle`, `bw`, `netcap`, `startup`) drive `trk` themselves through 100 Ohm
with 100 ps edges, and enter track from at least two hold phases so that the
boost capacitor is charged.

## Ports of the channel

| port | direction | function |
|---|---|---|
| `col` | inout | column line, 0.12 V to 0.52 V |
| `out` | output | buffer output to the converter's 1 pF |
| `trk` | input | track phase, high for one 60 MHz period out of two |
| `vdd`, `vss` | supply | 1.08 V to 1.32 V |

The neutraliser is on whenever the channel is powered. The sequencer asserts
`valid` only in hold phases, from the ninth period after reset on (parameter
`WAIT`), so that the bias and the conveyor have settled.

## Signal range

The range is 0.12 V to 0.52 V. doc/range.md gives every device's saturation
margin over it at each corner and at fast transistors and 85 C at 1.08 V and
1.32 V, in mV and in Ut, from the `window` bench on the schematic core
(2026-12-25, commit 6464b02). From
the margins at the range ends, the conveyor keeps a positive margin everywhere
only from about 0.15 V to 0.38 V at the slow corners: the X and Z signal
devices reach their knee at the bottom (about 0.17 V at fast transistors and
85 C), and the input pair's tail leaves saturation at the top. The fold
cascode bias tracks the knee of the fold sinks, and the input pair keeps a
positive margin at the bottom at the four corners and at fast transistors and
85 C. The conveyor revision that was to
close the range was built three times and not landed
(doc/notes/conveyor-revision-attempts.md).

The column offset from the X and Z mismatch is 17.5 mV at 1 sigma over the 20
fixed seeds at tt (`offset` bench, the sign-off run of the results below),
against a 3 mV budget, so 3 sigma adds about 50 mV at both ends of the range.
The trim current that would bring it down is not built.

## Results

Figures from the whole `signoff run signoff/atinc.toml` that `.ci/run` made on a
clean clone of commit a1158c3 on 2026-12-25 (16.4 min on 8 cores), and the
datasheet comes from the same run. The
neutraliser core runs from Magic's extraction of the drawn layout (capacitance
only), and bias, switch and buffer are schematics, so signoff labels every row
"schematic". The model rows run the real-number model with parameters fitted
from those same netlists at each corner, and the flow rows the routed
sequencer. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold
(1.08 V, -20 C) and ff_cold (1.32 V, -20 C), with the kit's worst passives at
the slow corners and best at the fast one. The rows marked fast and 85 C run
the ff_cold corner at 85 C, at the supply named. In the table, "extracted nic" is
the channel with nic from its extraction and the other blocks as schematics,
and "model" is the sequencer or the channel model in Icarus. doc/datasheet.md
gives every row at every corner.

| row | specification | tt | worst corner | from | status |
|---|---|---|---|---|---|
| track settling, 0.4 V step | at most 15 ns | 11.20 ns | 14.26 ns (ss_cold) | extracted nic | met |
| track settling, fast, 1.32 V, 85 C (project row) | at most 15 ns | | 12.38 ns | extracted nic | met |
| track settling, slow, -20 C, 1.11 V to 1.14 V (project row) | at most 15 ns | | 12.38 ns (1.11 V) | extracted nic | met |
| source-to-hold bandwidth, worst of bottom, middle and top | at least 90 MHz | 107.3 MHz | 97.0 MHz (ff_cold) | extracted nic | met |
| source-to-hold bandwidth, fast, 1.2 V and 1.32 V, 85 C (project row) | at least 90 MHz | | 51.1 MHz (1.32 V); 75.2 MHz at 1.2 V | extracted nic | open, out of reach on this conveyor |
| source-to-hold bandwidth, fast, 1.08 V, 85 C (project row) | at least 90 MHz | | 92.4 MHz | extracted nic | met |
| neutraliser Q at 30 MHz | at least 8 | 7.45 | 2.31 (ff_cold) | extracted nic | open |
| Q at the -45 degree point of A(s), tt | 0.7 to 1.4 | 0.41 | | extracted nic | open |
| net capacitance in hold | at least 0.3 pF | 0.81 pF | 0.65 pF (ss_cold) | extracted nic | met |
| net capacitance, 20 mismatch samples | at least 0.3 pF | 0.69 pF (sample 10) | | extracted nic | met |
| follower phase margin | at least 55 deg | 63.0 deg | 57.4 deg (ff_cold) | extracted nic | met |
| bias start-up, current over design | at least 0.5 | 1.02 | 0.77 (ss_cold) | extracted nic | met |
| SFDR at the buffer output | at least 54 dB | 45.4 dB | 44.1 dB (ss_hot) | extracted nic | open |
| hold error at 85 C | at most 2 mV | 0.17 mV | 0.27 mV (ff_cold) | extracted nic | met |
| power at tt | at most 3.5 mW | 2.27 mW | | extracted nic | met |
| channel error, tt | at most 3 mV | 0.86 mV | | extracted nic | met |
| channel error, every corner | at most 3 mV | 0.86 mV | 4.90 mV (ss_cold) | extracted nic | open |
| model bandwidth against the transistors | at most 10 % | 3.4 % | 6.2 % (ss_cold) | model | met |
| sequencer bench, failed checks | 0 | 0 | | model | met |
| sequencer reset test, unknown outputs | 0 | 0 | | model | met |
| sequencer slack, slow and fast, 5 % derate | at least 0 ns | 0.101 ns | | routed sequencer | met |
| sequencer routing and antenna violations | 0 | 0 | | routed sequencer | met |
| first held sample after a full-scale step against the sample five periods later (project row) | at most 1 mV | 0.06 mV | 0.64 mV (ss_cold) | extracted nic | met |
| recovery after an overdriven pixel (project row) | at most 3 mV | 0.15 mV | 2.48 mV (ss_cold) | extracted nic | met |
| column offset, 1 sigma of 20 seeds (project row) | at most 3 mV | 17.5 mV | | extracted nic | open |
| first valid sample after a supply ramp (project row) | at most 3 mV | 0.80 mV | 4.33 mV (ss_hot) | extracted nic | open |

The drawn core on its own (`signoff run signoff/nic.toml`) passes the kit's
KLayout DRC with no error and netgen LVS with a match, in 9,793 um2. The
project's own rule script finds no LU.b or wide-metal spacing violation. Its Q
row is judged on the schematic item only, because `bias` is not drawn, as
`signoff help` documents (a row in `signoff/pending`).

Four planted faults are caught: a pedestal dummy as wide as the switch (hold
error, and a pedestal of the model), a bias resistor ten times too long
(start-up), a missing via on a fold node of the core (LVS), and a sequencer
that asserts `valid` one period early (logic bench).

The channel model (model/atinc_model.sv) is real-number, timed SystemVerilog.
Its parameters come from block runs at each corner, and doc/model.md lists
them. `make long` runs the model for what is too long for CI (doc/long.md).
Its last run (2026-12-24 at 956dc95) was made on the conveyor before the
replica fold bias and the low-impedance bias lines, and has not been repeated
since. There the 1024-sample SFDR was 36.2 dB to 44.5 dB over the corners, in
line with the transistors' 64-sample figures of that conveyor. The smallest
line capacitance that the model kept stable was 0.56 pF at ss_cold, and on
transistors at that corner and at mid-range the line settled from 1.0 pF up.
That is a result of one corner and one level, not a minimum. The channel is
specified with its 2 pF line. A 1 pF line oscillates in hold at the top of
the range at ss, 1.32 V, -20 C (395 mV peak to peak on the line, a scratch
run of the `linecap` bench with the pixel at 0.52 V on 2026-12-25 at commit
6464b02, extracted nic), so no smaller line is supported.
The noise at the hold node in track is an estimate from `.noise` (ngspice has
no periodic noise analysis), 348 uV rms at tt, mostly from the neutraliser
(`make noise` in the same `.ci/run`).

Every open row and part is listed with its reason in `signoff/pending`, which
CI prints. The main open problem is the range ends of the conveyor
(doc/range.md).

## Building and testing

The test command is `make test`. It builds the netlists from the schematics,
the sequencer from its RTL and the drawn core from its Magic script, runs the
Tcl tests (the measurement code and the layout rule script), then
`signoff run signoff/atinc.toml` and `signoff run signoff/nic.toml`. `.ci/run`
installs what is missing, calls it, and then writes the datasheet from
that run (`make noise datasheet`).

`.ci/run` must stay within 90 min of CPU time. On 2026-12-25 it took 104 min
(6232 s of user time) on a clean clone of a1158c3 and 111 min on one of
40e1097, so the budget is an open item in signoff/pending.

| target | what it does |
|---|---|
| `make` | netlists every block with xschem, compiles `th_seq` for d_cosim and writes build/layout/nic.gds |
| `make typ` | runs the whole channel at tt in ngspice (`channel` bench) |
| `make corners` | runs every row at every corner and the mismatch samples |
| `make window` | DC window of `nic` and `buffer` at ss_cold, tt and ff_cold |
| `make layout` | draws `nic`, runs the project's rule script (LU.b, wide-metal spacing), then the kit's DRC and netgen LVS through signoff |
| `make pex` | extracts the drawn core and runs its own row at every corner |
| `make model` | fits the channel model from block runs at every corner and compares its bandwidth with the transistors; writes doc/model.md |
| `make noise` | the `.noise` estimate at the hold node at tt, with each block's share (`noise` bench) |
| `make datasheet` | writes doc/datasheet.md and its plots from the last `make test` run and `make noise` |
| `make long` | `make model`, then the model's 1024-sample spectrum, linearity sweep and line capacitance sweep with the line check on transistors, then the corner crossings; writes doc/long.md, doc/long.csv and doc/crossings.md, failures included |
| `make meas` | the tcltest cases |
| `make flow` | runs `th_seq` through the stock ORFS flow into build/flow and prints its slack and violations |

The project needs ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog,
Magic, netgen and KLayout with its Python module ($PYTHON_EXE), Tcl 8.6 with
tcllib, GNU make, gnuplot (Debian's gnuplot-nox), the IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD, Yosys and the
OpenROAD flow scripts under `$FLOW_HOME`, and the `signoff`
command, the project's sign-off. Only a run whose last line reads SIGNOFF PASS
is signed off. While open rows stand in `signoff/pending`, a run ends SIGNOFF
OPEN.

## Repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics and the symbols that a parent or the netlister needs |
| `spice/` | the channel level |
| `rtl/` | the sequencer |
| `flow/` | the sequencer's ORFS configuration, its SDC and the flow script |
| `benches/` | ngspice decks, one per figure, and the sequencer's d_cosim wrapper |
| `meas/` | Tcl measurement code run as the benches' post scripts |
| `layout/` | the Magic script of the drawn core and the project's own rule script |
| `model/` | the real-number SystemVerilog model of the channel, its block-fit decks and scripts, and the model and sequencer testbenches |
| `long/` | the model sweeps, the crossing configuration and their scripts (`make long`) |
| `tests/` | tcltest cases of the measurement code and the rule script; inputs and case generators in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations (`atinc`, the drawn core `nic`), the locked limits and the pending list |
| `doc/` | datasheet and its generator, model parameters, long runs, design review table, signal range, crossings, design notes, and pictures under `doc/img/` |
