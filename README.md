# Atinc

Atinc is the track-and-hold front end of one column of an image-sensor readout
on IHP SG13G2. The pixel drives a column line of 2 pF through about 1 kOhm,
which alone would take 16 ns to settle a 0.4 V step to 1 mV. A class-A CCII+
in negative impedance converter connection, loaded by a cap_cmim, puts about
-1.1 pF on the line and cancels half of it. A bootstrapped NMOS switch samples
the line onto a 0.5 pF hold node, and a PMOS source follower drives the column
converter's 1 pF sampling capacitor. A small SystemVerilog sequencer makes the
track phase from the 60 MHz chip clock, so the channel runs at 30 MS/s from a
single 1.2 V supply.

The neutraliser is the technique that sets the design apart. A CCII+ with Y
and Z joined at the line and C_L at X gives Z_IN = -Z_L (1 + jw/w0), where w0
is the bandwidth of the conveyor's follower, so the neutraliser carries a
negative resistance of 1/(w0 C) and its Q is w0/w ("Parasitic Resistance in
Non-Foster Circuits Caused by Current Conveyor Frequency Response", IEEE
SoutheastCon 2014, Section II). The `zin` bench shows this on transistors: at
tt the -45 degree point of A(s) lies at 340 MHz and Q at 30 MHz is 11.6 (worst
over three line levels), in the sign-off run of 2026-12-23 on the schematic.

## Block diagram

```
              1k     col                          hold
  pixel ---/\/\/---+-------------+---[ switch ]---+----[ buffer ]---> out (1 pF)
                   |             |       |        |      PMOS SF
                  2 pF      in [ nic ]   trk    0.5 pF
                   |           x --+             (in switch)
                  vss              |
                               C_L 1 pF
  [ bias ] --> vbn, vbp (nic, buffer)
  clk 60 MHz, rst_n --> [ th_seq ] --> trk, valid
```

| block | kind | function |
|---|---|---|
| `bias` | xschem | beta multiplier on rsil, 20 uA reference, start-up released by vbn |
| `ccii` | xschem | PMOS pair into a folded cascode, class-A X and Z stages at 0.6 mA, RC compensation from Comp to x, recovery clamp |
| `nic` | xschem | `ccii` with Y and Z on the line and a 1 pF cap_cmim at x |
| `switch` | xschem | bootstrapped 2.8 um NMOS, bootstrapped half-size dummy, clock buffers, 0.475 pF hold cap_cmim |
| `buffer` | xschem | PMOS source follower at 0.1 mA, well tied to its source |
| `channel` | SPICE | joins the blocks, with estimated wire loads |
| `th_seq` | SystemVerilog | track phase and `valid`, run in ngspice through d_cosim and Icarus |

Every MOS takes its junction areas and perimeters from the kit's subcircuit,
which computes them from w and ng when the schematic gives none. Signal nets
carry estimated wire loads, in `ccii`, `nic` and the channel level.

The benches that sample (`channel`, `sfdr`, `hold`, `power`) run `th_seq`
through d_cosim. The benches that need one fixed phase or a long track
(`settle`, `bw`, `netcap`, `startup`) drive `trk` themselves through 100 Ohm
with 100 ps edges.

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

## Results

Figures from the whole `signoff run signoff/atinc.toml` of 2026-12-23, on the
schematic netlists with estimated wire loads (no block is drawn yet). The
corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C)
and ff_cold (1.32 V, -20 C), with the kit's worst passives at the slow corners
and best at the fast one.

| row | specification | tt | worst corner | status |
|---|---|---|---|---|
| track settling, 0.4 V step | at most 15 ns | 7.53 ns | 13.63 ns (ss_cold) | met |
| source-to-hold bandwidth | at least 90 MHz | 128.7 MHz | 16.7 MHz (ss_cold) | open |
| neutraliser Q at 30 MHz | at least 8 | 11.6 | 2.36 (ff_cold) | open |
| Q at the -45 degree point of A(s), tt | 0.7 to 1.4 | 0.60 | | open |
| net capacitance in hold | at least 0.3 pF | 0.84 pF | 0.74 pF (ss_hot) | met |
| net capacitance, 20 mismatch samples | at least 0.3 pF | 0.27 pF (sample 6) | | open |
| follower phase margin | at least 55 deg | 55.9 deg | 49.5 deg (ff_cold) | open |
| bias start-up, current over design | at least 0.5 | 1.02 | 0.77 (ss_cold) | met |
| SFDR at the buffer output | at least 54 dB | 47.4 dB | 38.4 dB (ss_cold) | open |
| hold error at 85 C | at most 2 mV | 0.18 mV | 0.26 mV (ff_cold) | met |
| power at tt | at most 3.5 mW | 2.31 mW | | met |
| channel error, tt | at most 3 mV | 2.43 mV | | met |
| channel error, every corner | at most 3 mV | 2.43 mV | 9.9 mV (ss_hot) | open |
| recovery after an overdriven pixel (project row) | at most 3 mV | 0.87 mV | 5.3 mV (ss_hot) | open |

The model, the sequencer's bench and flow, the drawn core and the planted
faults are not built yet. Every open row and part is listed with its reason in
`signoff/pending`, which CI prints. The main open problem is the bottom of the
signal range, where the X and Z pull-downs leave saturation
(doc/notes/neutraliser-range-bottom.md and doc/design_review.rst).

## Building and testing

The test command is `make test`. It builds the netlists from the schematics
and the sequencer from its RTL, runs the Tcl measurement tests, then
`signoff run signoff/atinc.toml`. `.ci/run` installs what is missing and calls
it.

| target | what it does |
|---|---|
| `make` | netlists every block with xschem and compiles `th_seq` for d_cosim |
| `make typ` | runs the whole channel at tt in ngspice (`channel` bench) |
| `make corners` | runs every row at every corner and the mismatch samples |
| `make window` | DC window of `nic` and `buffer` at ss_cold, tt and ff_cold |
| `make meas` | the tcltest cases of the measurement code |
| `make layout`, `pex`, `model`, `datasheet`, `long` | not built yet; they fail with a message |

The project needs ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog,
Tcl 8.6 with tcllib, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and the
`signoff` command, the project's sign-off. Only a run whose last line reads
SIGNOFF PASS is signed off. While open rows stand in `signoff/pending`, a run
ends SIGNOFF OPEN.

## Repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics and the symbols that a parent or the netlister needs |
| `spice/` | the channel level |
| `rtl/` | the sequencer |
| `benches/` | ngspice decks, one per figure, and the sequencer's d_cosim wrapper |
| `meas/` | Tcl measurement code run as the benches' post scripts |
| `tests/` | tcltest cases of the measurement code; inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |
