# serec

Improved-ECRL (I-ECRL) adiabatic standard cells for sky130A, drawn by a Python tool on gdstk
from one rule table, and signed off with the kit's own Magic, KLayout, netgen and ngspice set-up.
The target is ../shared/SPEC.md; what of it is not met yet is listed in [SHORTFALLS.md](SHORTFALLS.md).

## Two commands on a fresh machine

    make library     # installs serec (pip -e .) and gdstk for $PYTHON_EXE, then draws and signs off
                     # every cell in parallel, one cell a job; views in build/cells/<cell>,
                     # reports in build/signoff/<cell>/<cell>.json; then places, routes and signs
                     # off the block demo3ff (build/block/demo3ff/demo3ff.json); then characterizes
                     # the central cells at tt and ss: Liberty in build/lib, Verilog in build/verilog
    make test        # the test suite (pytest); .ci/run prints SHORTFALLS.md and runs this

Both need the kit at `$PDK_ROOT/sky130A` (default /opt/pdk) and magic, netgen, klayout,
ngspice, openroad, sta (OpenSTA), iverilog and yosys on PATH, and the OpenROAD flow scripts at
`$FLOW_HOME` (default /opt/orfs/flow: the block flow reads sky130hd's tech LEF from there). Without the kit every command and test stops with a message starting `nokit`.
The pip packages are gdstk, PyYAML, pytest and matplotlib (pyproject.toml); all are served by PyPI.

## Commands

    serec rules check tech/sky130_16t.yaml   exit 0, or one line per bad entry and exit 1
    serec cells                              the cells serec draws
    serec draw CELL --out DIR [--sizes FILE] DIR/CELL.{gds,mag,cdl,lef} and DIR/serec16t.lef (site);
                                             FILE: device sizes in um (keys of the table's cells:
                                             entry, e.g. {wn: 1.05, lp: 0.18}) inside the cell's size box
    serec draw CELL --drive 1|2|4 --pload svt|hvt|ll
                                             an I-ECRL cell's drive and P1/P2 variant, named as SPEC
                                             says (iecrl_mux2 --drive 4 --pload hvt: iecrl_mux2_4_hvt);
                                             the variant's name as CELL is the same
    serec pins CELL [--views DIR]            met1 access points per li1 pin, and every LEF pin
                                             rectangle on the GDS pin shapes; exit 1 if rejected
    serec signoff CELL [--views DIR] [--out DIR] [--corners tt,ss]
                                             DRC, LVS, extraction + simulation per corner, pins,
                                             LEF, kit XOR of the drawn views (default build/cells)
    serec size CELL [--corners tt,ss] [--freq 20e6] [--cost energy,delay,area,access] [--pload svt|hvt|ll]
               [--load FF] [--iterations N] [--start SIZES] [--jobs N] [--out DIR] [--apply]
                                             the sizing loop (see Sizing): every iterate a CSV
                                             row, the Pareto front, the chosen sizes as a YAML
    serec clocks [--study REPORT]            the table's power clocks as text; --study runs the
                                             clocking candidates and the resolve threshold
    python3 -m serec.sim.cascade_report reports/cascade.md
                                             the cascade bench on the extracted cells, every
                                             corner and frequency of the list
    serec char all|core|more [--corners tt,ss] [--out lib] [--verilog verilog] [--work build/char] [--jobs N]
                                             Liberty from ngspice on the cells' R+C extraction
                                             (lib/serec_<corner>.lib): core = the central cells
                                             with tap and fill, more = the cells after them, all =
                                             both; then the Verilog views (verilog/<cell>.v)
    serec datasheet CELL [--out build/datasheets] [--lib lib] [--signoff build/signoff/CELL] [--energy reports/energy.md] [--gds F]
                                             a one-page PDF of the cell: function and pins, a
                                             KLayout picture of its GDS, devices and sizes, sites
                                             and area, pin capacitances, its own lag at 10 fF per
                                             frequency, energy per cycle beside its kit cell,
                                             worst levels and sign-off verdicts (make library
                                             writes every cell's to build/datasheets)
    python3 bench/energy_settle.py --corners tt,ss --upto 8 [--out reports/energy_settle.md]
                                             the settling periods each cell's energy figure needs
                                             from its start (the rule table's energy_settle);
                                             exits 1 where the table's count disagrees
    python3 bench/char_cost.py [--rev REV] CELL ...
                                             core-seconds of the characterization per cell and
                                             corner, at this tree or at a git revision
    python3 -m serec.sim.energy_report reports/energy.md
                                             energy per cycle of every I-ECRL cell beside the kit's
                                             nand2_1, xor2_1, dfxtp_1, or2_1, mux2_1 (tables and
                                             reports/energy.svg), the leakage of the standard, hvt
                                             and long-L cells, and their sites and area
    serec block BLOCK [--dir DIR] [--out build/block] [--corners tt,ss] [--jobs N]
                                             a block (blocks/BLOCK, or DIR: its netlist, config and
                                             stimulus; see Blocks) placed and routed in OpenROAD,
                                             merged and signed off, simulated from its extraction
                                             (OUT/BLOCK/BLOCK.json; exit 1 unless every check passed)
    python3 -m serec.block.table reports/blocks.md [--blocks demo3ff,allcells]
                                             every cell of every block: routed, DRC and LVS, reads
                                             right at tt and ss, STA's verdict beside the simulation's
    python3 -m serec.signoff.block_report reports/demo3ff.md
                                             the block's sign-off in short and its energy per
                                             cycle beside the kit-cell version, every frequency

`python3 -m serec ...` is the same command. Bad input (unknown cell or corner, a missing or
malformed table, a missing GDS or LEF) gets one line naming it and exit 1, and writes nothing:
`draw` builds its views in a scratch folder and moves them in only when all are written.

## The rule table

`tech/sky130_16t.yaml` holds every layout number: GDS layers by the kit's names, the kit rules
the drawing uses (by the kit's rule names, um), the 16-track template, default device sizes per
cell, and the sign-off corners and constants. `serec rules check` compares each rule with the
kit's own value, read from the kit's Magic tech file and KLayout deck (largest of the kit's
low-voltage statements of that rule; Magic's composite via1 width is not taken for via.1a), and
checks presence, sign, the 5 nm grid, row height = 16 x 0.34 um, the corners, and the template's
relations (pdiff inside nwell by difftap.8, a via1 lands on the power-clock track, ...).

Size boxes (`sizing:`): for each I-ECRL cell, pull-down W `wn` and P1/P2 W `wp` from difftap.2
(0.42 um) to 4 times the cell's X1 default in steps of 0.21 um, P1/P2 L `lp` from 0.15 to 0.50 um in
steps of 0.01 um (0.18, the long-L start, is on it); `ln` stays at the minimum. `serec rules check`
holds each default inside its box and on its step, the longest L to the contacted pitch. The
generator draws every point of a box: a device wider than the table's widest finger (1.68 um, NMOS
and PMOS) is folded into equal fingers, a series chain as the chain and its mirror (Y A n1 B VGND B
n1 A Y) with the inner node's contacts joined, and the fewest fingers that route are taken; a
long P1/P2 gate reaches its poly contact through a stub poly.1a wide; no cell is drawn wider than
the tap spacing (32 sites). Where the generator draws less, the table says so (`cell_max`):
iecrl_xor2's `wp` ends at 1.26 um, because with wn 1.68 and wp 1.47 or more the pull-down strip and
the latch leave its eight NMOS gates two contact rows and no folding routes within 32 sites.
LVS of a sized cell runs against its hand schematic with the sizes put in
(`serec.signoff.netgen.sized_schematic`).

Template: rows 5.44 um (16 met1 tracks of 0.34 um, first at 0.17), site `serec16t` 0.46 um,
VGND/VPWR met1 rails 0.48 um on the row edges with li1 rails under them, two power-clock tracks
on every other met1 track, PC on track 12 and PC2 on track 14 (0.26 um wide so a via1 lands on
them, full cell width, abutting like rails; `serec rules check` holds each met1.2 from the rails
and from the other), nwell from 2.69 um to 0.19 um past the top edge, nsdm below / psdm above 2.69 um,
each reaching 0.19 um (half its width) past the row edge, as the kit's cells do; the tap swaps
them between bands of the rows' own implant 0.19 um either side of each row edge (its edge
lowered by psdm.1 so implants never meet corner to corner; the bands keep a tap's implants from
meeting another tap's corner to corner across a row edge where their sides line up, seen in the
mixed array of every cell: nsdm.1/.2 and psdm.1/.2 in KLayout before), its ptap psd.5b above the
VGND band; areaid.standardc over each cell. Tap cells every 14.72 um or closer (LU.2/LU.3: 15 um).

Every cell carries both tracks, whether it uses them or not: gates use PC, the flip-flop PC and
PC2, the CMOS, tap and fill cells pass both through. Which phase a track carries is decided per
row by the block's power grid (pdngen stripes on the tracks of R0 and MX rows), never by the
cell. So Phase 2's four-phase ECRL pipelines fit without redrawing a cell: each pipeline stage
sits in its own rows, and row i's PC track is wired to phase i mod 4 (its PC2 track to phase
i + 1 mod 4 where a flip-flop there needs the next one).

**Clocking.** Gates run on a single-phase triangle PC: rising edge at 0, peak at T/2 (SPEC's
sdc.pc_waveform), outputs valid at the peak. The flip-flop is two I-ECRL buffer stages: stage 1
on PC (it samples the gates' outputs on the same ramp, like one more gate), stage 2 on PC2, the
same triangle shifted by T/2, so Q peaks as PC returns to 0 and the next gates decide on Q early
in their ramp, while it is still above 1.35 V: D of cycle k is seen by the gates in cycle k + 1. That read
holds only while the first stage has not yet taken the next D; iecrl_dffpc adds a third stage
on PC so that Q is valid at PC's peak like a gate's output (Cells, the flip-flop read on PC).
The choice was measured, not assumed: `serec clocks --study reports/clocking.md` runs gate ->
dff -> gate on the hand schematics for 14 candidate clockings at 5 to 100 MHz, tt and ss. The
paper's zero-gap non-overlapping triangles failed at every frequency (stage 2 reads stage 1's
stored 0.47-0.75 V too weakly, Q keeps its old state); T/2-shifted triangles, a T/2 trapezoid
and a T/4 shift all passed everywhere with two tracks, and the T/2 triangle had the widest level
margin (84 mV at ss, 100 MHz) and needs one waveform shape for every clock. Three-clock
schemes also passed but need a third track. Each clock, from the table's `clocking:` (fractions
of the period; `serec clocks` prints this and a test compares it with this README):

<!-- clocks -->
```
PC  (offset 0 T, rise 0.5, high 0, fall 0.5)
1 |             ******                          ******
  |          ***      ****                  ****      ***
  |       ***             ***            ***             ***
  |    ***                   ***      ***                   ***
0 |****                         ******                         ****
  +|--------------|--------------|--------------|--------------|---
   0              0.5            1              1.5            2  T
PC2  (offset 0.5 T, rise 0.5, high 0, fall 0.5)
1 |                             ******                         ****
  |                          ***      ***                   ***
  |                       ***            ***             ***
  |                   ****                  ****      ***
0 |*******************                          ******
  +|--------------|--------------|--------------|--------------|---
   0              0.5            1              1.5            2  T
```
<!-- /clocks -->

Corners (the Sign-off constants of ../shared/SPEC.md; a test compares them): tt = tt models at
25 C, Magic extraction style ngspice(); ss = ss models at 100 C, style ngspice(hrhc); both with
a 1.80 V power-clock peak and VPWR 1.80 V. Every extracted simulation uses its corner's pair.

## The generator: how a topology becomes a layout

A cell is its topology (`serec/cells/netlist.py`): the PMOS latch P1/P2 (cross-coupled, sources
on PC) plus one NMOS pull-down network per output, written as series/parallel expressions of
input nets, with its function held once beside it (`logic`, Verilog syntax). A check proves on
every input vector that the network of Y conducts exactly when Y must be low. From the topology
and the rule table, `serec/cells/generator.py`:

1. orders each network along a diffusion strip by an Euler walk (shared source/drain where the
   walk allows, an empty column where it breaks; a series inner node gets no contact); gates
   and contacts sit on the 0.46 um access grid;
2. tries floorplans narrowest first: both networks in one NMOS strip, or stacked (one strip
   each, a channel of poly-contact rows between) under the latch strip Y|P1|PC|P2|YB, at every
   order and offset, ranked by the columns where a net would have to cross another strip;
3. routes every net with a grid router (`serec/layout/router.py`) on li1 and poly, nodes on the
   access grid x and the met1 tracks y: VGND to its rail, PC to an mcon on its track, Y/YB
   across strips and latch gates, each input over its gates. Every shape is checked against
   the rule table's spacings as it is placed and again as merged polygons at the end;
4. gives each signal pin two li1 access points, off the tracks of its complement.
The first plan that routes and passes is the cell; the same inputs always give the same cell.

## Sizing (`serec size`)

    serec size CELL [--corners tt,ss] [--freq 20e6] [--cost energy,delay,area,access]
               [--pload svt|hvt|ll] [--drive 1|2|4] [--load FF] [--iterations N] [--stall K]
               [--start SIZES.yaml] [--jobs N] [--out DIR] [--apply]

The loop (`serec/sizing.py`) adjusts the pull-down W (`wn`) and the P1/P2 W and L (`wp`, `lp`) of
an I-ECRL cell inside its size box (the table's `sizing:`). One iterate, in its own folder, in a
worker process: draw the cell at the sizes, Magic drc(full) and the kit's KLayout deck on the cell
between two taps, netgen LVS against the hand schematic with those sizes, the met1 access points
of its LEF pins, then per corner Magic R+C extraction in the corner's style, one ngspice session
running every vector (`serec/sim/cost.py`) and the driven bench (below, Sign-off) with the iterate
standing for `--drive`: its outputs at the loop's load (default the drive's rated load, drive x
10 fF), its inputs from an X1 iecrl_buf, the table's X1 of its kind and the iterate itself. An
iterate the driven bench fails is infeasible with the failing read as its reason. The cost terms, each at the worst corner (SPEC, Sizing):

| term | what | better |
|---|---|---|
| energy | net energy per cycle from the power clocks at `--freq`, 10 fF on Y and YB, each true input toggling every cycle in turn with the others held where the output follows it; the largest | lower |
| delay | the cell's own lag: from its output's clock rising through level_high (1.60 V) to the rail that must be high doing so, worst read over every vector | lower |
| area | the cell's width in sites | lower |
| access | the fewest met1 access points of any signal pin | higher |

An iterate that misses DRC, LVS, a level (level_high/low at every corner, a flip-flop's stored
level) or a pin's access (two points, none shared with its complement), or in which a tool fails,
is infeasible with its reason and never on the front. The search is a pattern search with no
random numbers (the same command writes the same CSV): from the start (the table's sizes, or
`--start`; `--pload ll` starts P1/P2 L at 1.2 x 0.15 = 0.18 um and keeps it there or above) it
evaluates the neighbours one move down and up in each free size (first moves `size_loop.moves`:
0.42, 0.42 and 0.05 um) in parallel, then each point of the front in turn, ranked by the terms in
the order given; once every front point is expanded the moves halve, down to the box's step. It
stops after `size_loop.stall` (8) iterates in a row added nothing to the front, at the budget
(`--iterations`, default 24, a count), or when nothing is left to expand. Terms are compared as the
CSV prints them (0.001 fJ, 0.1 ps).

Written to DIR (default build/size/CELL): `iterates.csv`, a row as each iterate ends (sizes, sites,
energy and lag per corner, access, worst levels per corner of the sign-off bench and of the driven
bench (`driven_high`, `driven_low`), DRC counts, LVS, verdict and reason;
sorted at the end), `front.csv`, `chosen.yaml` (a sizes file for `serec draw --sizes`) and
`front.png`; one progress line per iterate on the terminal. **The chosen point**: of the front
points no worse than the start in any term, the best by the terms in the order given (energy
first); if the start is infeasible, the best front point. `--apply` writes it into the table's
`cells:` entry. `--pload hvt` draws every iterate as the cell's _hvt variant (P1/P2 pfet_01v8_hvt
under hvtp), `--pload ll` starts P1/P2's L at the long-L length; `--drive K` sizes for the drive
Xk: K x 10 fF on each output and the driven bench's drivers of an Xk; `--load` puts that many fF
on each output instead (the drives below).

iecrl_xor2, `serec size iecrl_xor2 --corners tt,ss --freq 20e6 --cost energy,delay,area,access`
at commit 45cd8e0 (13 iterates, 3 infeasible, all by the driven bench; stopped when every front
point was expanded at the smallest move; about 50 s an iterate on one core):

| iterate | wn | wp | lp | sites | energy tt / ss fJ | lag tt / ss ps | access | |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.42 | 0.42 | 0.15 | 13 | 14.147 / 14.27 | 170.0 / 213.3 | 2 | start (the table's X1), front, chosen |
| 9 | 0.42 | 0.63 | 0.16 | 13 | 14.284 / 13.643 | 117.6 / 141.1 | 2 | front |
| 5 | 0.42 | 0.63 | 0.15 | 13 | 13.395 / 12.948 | 116.7 / 142.3 | 2 | infeasible: driven bench at ss, Y 0.27 V where high |
| 2 | 0.42 | 0.84 | 0.15 | 13 | 13.305 / 12.466 | 91.3 / 111.0 | 2 | infeasible: driven bench at tt, Y 0.33 V where high |
| 11 | 0.42 | 0.84 | 0.16 | 13 | 14.14 / 13.167 | 91.4 / 109.6 | 2 | infeasible: driven bench at ss, Y 0.22 V where high |

![xor2 front](reports/size_iecrl_xor2.png)

A wider latch (wp) lowers the lag and, up to 0.84 um, the energy (the outputs charge through a
lower PMOS resistance), but over X1's 0.42 um pull-downs it reads wrong when its inputs come from
a gate on its own ramp: the latch resolves before the late input's pull-down turns on (the driven
bench, Sign-off). Before the driven bench was part of the feasibility, iterates 2, 5 and 11 were
on the front and dominated the start. Now the one wider latch that works, wp 0.63 with lp 0.16,
costs 0.014 fJ more at tt (its worst corner) for a lag a third shorter; wider pull-downs (wn 0.63
and up) cost two sites and a longer L costs energy. Nothing dominates the table's X1: the loop
does not improve the cost over its start on iecrl_xor2 (SHORTFALLS row 21) and the library's
default stays.
Speed: `bench/size_speed.sh` times one iterate on one core and the whole run on 8 and 2 cores.

## Cells

| cell | function | sites | width um | area um2 | kit cell for scale |
|---|---|---|---|---|---|
| iecrl_buf | Y = A, YB = !A | 7 | 3.22 | 17.52 | |
| iecrl_nand2 | Y = !(A & B), YB = A & B | 8 | 3.68 | 20.02 | sky130_fd_sc_hd__nand2_1 3.75 um2 (5.3x) |
| iecrl_xor2 | Y = A ^ B, YB = !(A ^ B) | 13 | 5.98 | 32.53 | sky130_fd_sc_hd__xor2_1 8.76 um2 (3.7x) |
| iecrl_dff | Q/QB = D/DB of the previous PC cycle (stage 1 on PC, stage 2 on PC2) | 13 | 5.98 | 32.53 | sky130_fd_sc_hd__dfxtp_1 20.02 um2 (1.6x) |
| iecrl_dffpc | Q/QB = D/DB of the previous PC cycle, valid at PC's peak like a gate's output (stages on PC, PC2, PC) | 23 | 10.58 | 57.56 | sky130_fd_sc_hd__dfxtp_1 20.02 um2 (2.9x) |
| cmos_inv | Y = !A (static CMOS on VPWR/VGND) | 5 | 2.30 | 12.51 | sky130_fd_sc_hd__inv_1 3.75 um2 (3.3x) |
| tie | HI = 1, LO = 0 (static CMOS) | 5 | 2.30 | 12.51 | |
| tap | ties nwell to VPWR, substrate to VGND; PC, PC2 pass | 2 | 0.92 | 5.00 | |
| fill1, fill2, fill4, fill8 | rails, PC/PC2 tracks, nwell and implants only (LEF CLASS CORE SPACER) | 1, 2, 4, 8 | | 2.50 a site | |

Inputs A/AB (B/BB, D/DB), outputs Y/YB (Q/QB), power clocks PC and PC2 on every cell, VPWR,
VGND and the body pins VPB/VNB as in the kit's cells (the tap ties them to the rails in a row).
Devices: sky130_fd_pr__nfet_01v8 pull-downs (iecrl_buf and iecrl_dff w 0.84, the stacked gates
w 0.42), sky130_fd_pr__pfet_01v8 latches w 0.42, all l 0.15; cmos_inv nfet w 0.65 / pfet w 1.00
(a 1x drive), tie nfet and pfet w 0.42 (the pfet pulls HI up while LO is low, the nfet LO down
while HI is high). The flip-flop is two buffer stages side by side in one cell, sharing the
empty column between them; the generator draws it, like the CMOS cells, from its topology.
iecrl_dffpc is three stages side by side (below).

### The flip-flop read on PC (iecrl_dffpc)

iecrl_dff's Q peaks with PC2 as PC's ramp starts and then follows PC2 down; a gate on PC reads it
early in its ramp. Where the flip-flop's D is already there (settled in the valley, or early from
a shallow gate), its first stage takes the next bit as soon as PC passes |Vtp| and rewrites the
second stage while PC2 is still high: Q falls, and its complement rises towards PC2. A gate that
decides on Q only when a rail from a gate on the same ramp arrives (Q in series with that rail)
then reads the other value, and OpenSTA passes it (the timing model sees Q arrive before the
ramp and never leave). The library's answer is a flip-flop whose output stage evaluates on PC, so
Q is valid at PC's peak like every gate output and any read of it is timed like a read of a gate:

- **iecrl_dffpc** (serec/cells/netlist.py): iecrl_dff's two stages (D -> M on PC, M -> S on PC2),
  then a 2N-2N2P buffer on PC (S -> Q; "Energy efficient MOS digital circuit for low power VLSI
  design", 5.2 2N-2N2P), whose cross-coupled NMOS keep the low rail at 0 V after S has gone. The
  third stage decides on S at the start of PC's ramp; the first two stages' latch PMOS are
  sky130_fd_pr__pfet_01v8_hvt (hvtp over those stages only, hvtp.4 / 2 past their last gate), so
  stage 1's rewrite of stage 2 comes later in the ramp and stage 2's new rail rises less far: the
  third stage is not turned over. iecrl_dff's sizes (pull-downs 0.84, latches 0.42 um); 23 sites.
  Its Liberty `ff` group is clocked on PC: Q is launched by PC's rising edge and its
  `rising_edge` arc is a gate's, D has the first stage's setup and hold; the Verilog view is three
  level-sensitive stages.
- Measured on the sign-off bench (its R+C extraction, D changing in the valley, every read at PC's
  peak): at 20 MHz, in the cell's sign-off; at 5 to 100 MHz its Liberty (`serec char all` at
  49df1d2) has late points only at 60 MHz and 40 fF and at 100 MHz and 20-40 fF, four and two
  times the rated load, as the other X1 cells have. Two sizings were rejected on the way: with
  every latch on pfet_01v8 at iecrl_dff's sizes, the third stage was turned over at 5 MHz, ss
  (every read wrong); with pull-downs 0.42 and latches 0.84 um the reads were right, but the wide
  stage-2 latch fought stage 1's rewrite through the whole ramp (82 fJ a cycle at 5 MHz, tt,
  against 24 with the hvt latches) and blocks/allcells read wrong in 162 of 968 reads at tt.
- The reads compared (`python3 -m serec.sim.flopread reports/flopread.md`, tests/test_13b_flopread.py):
  a gate reading Q in series with a rail from a gate on the same ramp, the same with a buffer on
  Q, a gate reading Q beside a primary input settled in the valley, and a chain of two gates after
  Q, each behind each flip-flop form, simulated from the R+C extractions at 20 MHz (18 reads a case
  and corner) and timed by OpenSTA with the committed Liberty and the corner's SDC. Every
  iecrl_dffpc case reads right at tt and ss and STA meets it: the verdicts agree. Behind iecrl_dff,
  the series case reads wrong (3 of 18 reads at tt, 4 at ss, the high rail at 0.07 / 0.06 V) while
  STA meets it (setup +9.14 / +8.31 ns, reports/flopread.md at 74df8c4): the timing views do not catch a direct read of iecrl_dff's
  Q, a listed miss (SHORTFALLS row 22); the buffered read, the valley read and the chain agree.
  A deck written apart from serec/sim (tests/cases/flopread_hand.sp) re-simulates the series
  case of both forms and agrees with serec's worst levels within 2 mV.
- Energy per cycle, toggling, tt (reports/energy.md, `python3 -m serec.sim.energy_report
  reports/energy.md` at 49df1d2): iecrl_dffpc 24.4 / 29.1 / 40.9 fJ at 5 / 20 / 100 MHz; iecrl_dff
  18.6 / 19.2 / 27.1 fJ, and with the iecrl_buf its Q needs (10.1 / 13.0 / 19.5 fJ) 28.8 / 32.1 /
  46.6; sky130_fd_sc_hd__dfxtp_1 88.1 / 87.2 / 86.9 fJ. Area 57.56 um2 against 32.53 + 17.52 =
  50.05 for iecrl_dff and its buffer and 20.02 for dfxtp_1.
- So iecrl_dff's Q is taken first by an iecrl_buf: demo3ff's ff6 and allcells' ff3 are read so,
  and every other flip-flop of blocks/ is an iecrl_dffpc read directly. `serec block`'s design
  check refuses any other read of iecrl_dff's Q or QB (a gate, another flip-flop or an output
  port on them) in one line naming the flip-flop, its reader and the remedy, before any tool
  runs (serec.block.design.check_flop_reads; tests/test_03f_flop_reads.py), since STA does not
  see that hazard.
CDL is written from the topology; the LVS reference is the hand-written SPICE in `schematics/`
(subcircuit calls to sky130_fd_pr__*), never derived from the layout or the topology; a test
also runs netgen between the CDL and it. The fill cells' schematics hold ports only.

### The other cells: OR2 and MUX2 in three drives and two P1/P2 options, and the 2N-2N2P NAND2

After the central cells (`serec cells` lists them in this order; CI signs them off after the
central cells, the block and the Liberty arcs: tests/test_21_more_cells.py):

| cell | function | sites | area um2 | kit cells for scale (area um2) |
|---|---|---|---|---|
| iecrl_or2, _2, _4 (each also _hvt, _ll) | Y = A \| B, YB = !(A \| B) | 8, 10, 10 | 20.02, 25.02, 25.02 | or2_1 6.26, or2_2 6.26, or2_4 8.76 |
| iecrl_mux2, _2, _4 (each also _hvt, _ll) | Y = S ? A1 : A0, YB its complement | 13, 15, 18 | 32.53, 37.54, 45.04 | mux2_1 11.26, mux2_2 11.26, mux2_4 15.01 |
| n2n2p_nand2 | Y = !(A & B), YB = A & B (2N-2N2P) | 11 | 27.53 | nand2_1 3.75 |

The circuits are the paper's NMOS function blocks under the I-ECRL latch
("Adiabatic Computing for CMOS Integrated Circuits with Dual-threshold CMOS and Gate-length
Biasing Techniques", Improved ECRL circuits based on adiabatic computing, Fig. 4): iecrl_or2's AB and BB in
series pull Y low and A or B pulls YB low; iecrl_mux2's select device sits on the output in series
with the data device to VGND (S-A1B and SB-A0B pull Y low, S-A1 and SB-A0 pull YB low). The
2N-2N2P gate ("Energy efficient MOS digital circuit for low power VLSI design", 5.2 2N-2N2P) is iecrl_nand2's networks
and latch plus a cross-coupled NMOS pair from each output to VGND, on the same single-phase PC, with
iecrl_nand2's pins. Hand schematics: schematics/iecrl_or2.spice, iecrl_mux2.spice and
n2n2p_nand2.spice. A variant's LVS reference is its base's hand schematic with the variant's sizes
from the table and, for _hvt, P1/P2 on sky130_fd_pr__pfet_01v8_hvt (netgen.sized_schematic): an
hvt cell without its hvtp, a long-L cell at 0.15 um or an X4 cell with X1 devices fails LVS.

- **_hvt** (the paper's DTCMOS, lines 92-94, Fig. 7 at line 96): P1/P2 (every latch PMOS) are
  sky130_fd_pr__pfet_01v8_hvt. The cell carries hvtp (78/44) over its whole width, from the
  n-well's bottom to half of hvtp.2 below the row's edge: abutting hvt cells merge, a flipped
  row's hvtp keeps hvtp.2, a standard neighbour has none. Each hvt gate must lie hvtp.4 / 2 inside
  it (Magic grows hvtp that far around an hvt gate) and hvtp.4 from the cell's sides (where a
  neighbour's standard pfet gate may be); the generator refuses a cell that breaks either. The
  table holds hvtp.1 and hvtp.2 (the KLayout deck's) and hvtp.4 (Magic's, 0.36 um: its HVTP
  statements are no longer skipped as high-voltage ones), compared with the kit by `rules check`.
- **_ll** (gate-length biasing, lines 84-86, Fig. 6 at line 89): P1/P2 L is `size_loop.ll_factor` x the
  minimum, 0.18 um (at least; a drive whose own lp is longer keeps it).
- **Drives** (`cells.<cell>_2`, `cells.<cell>_4` in the table; _hvt and _ll share their drive's
  entry). The rule: for Xk, `serec size CELL --drive k` (k x the sign-off load, and the driven
  bench with Xk's drivers: an X1 iecrl_buf, the table's X1 of the cell and the iterate itself on
  the same ramp, Sign-off below) from the X1 sizes scaled by k; of its feasible iterates (both
  benches right at tt and ss) with P1/P2 at the minimum L, those whose lag (worst corner) is no
  worse than the X1 cell's at 10 fF; of those the smallest cell: the fewest sites, then the least
  device width wn + wp, then the least energy (serec.sizing.pick_drive). Xk so drives k times the
  load as fast as X1 drives one, and reads its inputs right when they come from gates on its own
  ramp. `bench/drive_sizes.sh [--apply] CELL...` runs it (the X1 iterate, then both runs; CI does
  not rerun it) and copies the runs' CSVs to reports/drives/, which a test reads to hold the
  table's entries to the rule.

Every I-ECRL cell has its runs (the central ones drawable as drives by `serec draw --drive`, not
in the library); (wn, wp) in um, sites, lag tt / ss, energy per cycle tt / ss at 20 MHz, and the
driven bench's lowest high level tt / ss (`bash bench/drive_sizes.sh CELL`, run on the sources
of commit 15297e7 but for an earlier form of serec/sim/driven.py with the same verdicts, whose
driven_high/low columns were the higher and lower rail of each read, the same figures where every
read is right; the CSVs in reports/drives/):

| cell | X1 lag at 10 fF, tt / ss ps | X2 at 20 fF | X4 at 40 fF |
|---|---|---|---|
| iecrl_or2 | 172.9 / 216.8 | 0.84, 0.84, 10 sites: 151.4 / 179.3 ps, 24.559 / 22.999 fJ, driven 1.7905 / 1.7886 V | 1.05, 1.47, 10 sites: 162.9 / 191.9 ps, 47.133 / 43.772 fJ, driven 1.7898 / 1.7878 V |
| iecrl_mux2 | 162.1 / 200.7 | 0.84, 0.84, 15 sites: 161.1 / 193.1 ps, 26.573 / 25.184 fJ, driven 1.7898 / 1.7876 V | 1.47, 1.68, 18 sites: 163.9 / 196.1 ps, 52.816 / 49.694 fJ, driven 1.7896 / 1.7873 V |
| iecrl_buf | 160.8 / 198.1 | 0.42, 0.84, 7 sites: 145.7 / 172.1 ps, 22.164 / 20.579 fJ, driven 1.7909 / 1.7891 V | 0.63, 1.68, 7 sites: 139.2 / 162.8 ps, 44.006 / 40.405 fJ, driven 1.7913 / 1.7897 V |
| iecrl_nand2 | 172.9 / 216.8 | 0.84, 0.84, 10 sites: 151.4 / 179.3 ps, 24.559 / 22.999 fJ, driven 1.7905 / 1.7886 V | 1.05, 1.47, 10 sites: 161.8 / 190.0 ps, 47.474 / 44.095 fJ, driven 1.7898 / 1.7879 V |
| iecrl_xor2 | 170.0 / 213.3 | 0.63, 1.05, 15 sites: 128.4 / 153.3 ps, 25.432 / 23.648 fJ, driven 1.7919 / 1.7902 V | none: at 40 fF wn 0.42 and 0.63 under its box's widest wp, 1.26 um, read wrong from an X1 iecrl_buf; the fastest point that works, 1.05, 1.26, lags 198.0 / 234.5 ps (SHORTFALLS row 17) |
| n2n2p_nand2 | 198.6 / 251.9 | 0.84, 0.84, 14 sites: 168.5 / 201.1 ps, 28.154 / 26.587 fJ, driven 1.7895 / 1.7873 V | 1.05, 1.47, 14 sites: 172.5 / 203.3 ps, 51.794 / 48.32 fJ, driven 1.7892 / 1.7872 V |
| iecrl_dff | 173.5 / 217.0 | none: P1/P2 wider than 0.42 um at the minimum L lose the stored level at ss (0.662 to 0.671 V); at 0.42 um it lags 300 ps or more (SHORTFALLS row 18) | none: the points with wp 1.68 hold 0.686 to 0.689 V at ss; the fastest that works, 2.1, 1.26, lags 192.3 / 227.2 ps |

Before the driven bench, the rule kept X1's 0.42 um pull-downs under every latch (a wider
pull-down adds sites and energy without shortening the high rail's rise through P1/P2). Fed from
gates on its own ramp, such a drive computed wrong values: an input rail rising with the ramp turns
its pull-down on too late, and the wide latch has resolved by then (iecrl_or2_4 at 0.42 / 1.47 um
read 1 where 0 was due for A = B = 0 at tt and ss, its high rail at 0.04 V; in blocks/allcells
every X4 gate fed by a gate on its ramp, and iecrl_or2_2_ll at ss, read wrong in some cycles). Sized on the driven bench, the
pull-downs scale with the latch: wn 0.84 at X2 (iecrl_buf_2 0.42, iecrl_xor2_2 0.63) and 1.05 to
1.47 at X4 (iecrl_buf_4 0.63), the narrowest the driven bench passes at the rule's lag. The
library's drives grew: iecrl_or2_2 and _4 from 8 to 10 sites, iecrl_mux2_2 from 13 to 15 and
iecrl_mux2_4 from 13 to 18.

## Pin access (`serec pins`)

An **access point** of an li1 pin is a point of the track grid — x on the vertical access grid
(0.23 + k x 0.46 um, the met2/li1 tracks; the site width so it survives placement), y on a
horizontal met1 track (0.17 + k x 0.34 um) — where an mcon square (mcon.1) centred on the
point lies wholly inside the pin's li1 port shapes, and the met1 pad around it (met1.5 along x,
met1.4 along y) stays inside the cell's width and keeps met1.2 from every met1 shape of other
pins and obstructions (measured square, slightly stricter than Euclidean at corners). Points are
counted from the LEF. A cell is rejected if a pin has fewer than two distinct access points, if
a true/complement pair (Y/YB, A/AB) shares a track (a vertical grid line holding access points
of both), or if a LEF pin rectangle does not lie wholly on the li1 pin shapes (li1.pin, 67/16)
that carry its label in the GDS.

## Sign-off, as the tests run it

Central cells first (iecrl_buf, iecrl_nand2, iecrl_xor2, iecrl_dff, iecrl_dffpc, cmos_inv, tie), then the
tap and fill cells, then the clocking, the CMOS benches and the cascade, then the Liberty (with
the flip-flop's arcs), the energy report, the Verilog views and the re-simulation:
- DRC: Magic `drc(full)` and the kit's KLayout deck `sky130A_mr.drc` with feol, beol and
  offgrid, on tap|cell|tap, on a 3-row array of each cell, and on a mixed 3-row array of every
  cell with devices (middle row flipped, middle cell of each row mirrored, each row starting one
  cell further along; a tap goes in wherever a run of cells would leave a point farther than the
  tap spacing from a tap's centre, twice the spacing less the tap's width: three iecrl_dffpc,
  31.7 um, would leave the middle one's devices 15.9 um from a tap, LU.2/LU.3, and with a bound
  of twice the spacing alone the mixed array of the central cells had a run of exactly 29.44 um
  and one LU.2 in it); fill cells in a row of taps, gates and fills and in a 3-row array. Zero
  errors. The KLayout report's items are counted by us; a missing rule group (no poly.2, m1.2 or
  poly_OFFGRID category) is an error. A lone cell shows nwell.4/LU.2/LU.3 in full DRC, as it
  must; the tests assert this too.
- LVS: Magic extraction (`ext2spice lvs`) against `schematics/<cell>.spice` in netgen with
  the kit's setup; pass = "Circuits match uniquely." and no property errors. netgen will not
  compare a cell without devices: for the tap and fill cells the extracted ports must equal the
  schematic's, with no device on either side.
- Models: every deck (serec's and the hand benches of tests/cases) loads only the corner's MOSFET
  models (serec.kit.fet_models: the `.param` lines and the continuous/ parameter, global and FET
  files of the corner's section of libs.tech/combined/sky130.lib.spice, and the special FETs its
  corners/ file names, by path): 0.1 s against about 7 s for the whole section, whose BJT, diode,
  resistor, capacitor and legacy discrete files define no device the netlists call.
  tests/test_10_models.py holds it to the whole section: every device serec's and the kit's cells
  call, at tt and ss, gives the same currents to 12 digits; the other corner's models, or a loader
  without the special FETs, are caught. Every committed figure regenerated within its tolerance.
- I-ECRL simulation: per corner, Magic extraction in the corner's style with C, coupling C and
  extresist R, flattened; one ngspice session per corner (its models and temperature, one
  thread, 0.02 ns steps at 20 MHz), `.tran ... uic` from a discharged start. Power clocks from
  the table's `clocking:` at 20 MHz, 0 to 1.8 V. Gates: every vector of the true inputs, counted
  up then down; the flip-flop: D = 011001011100 (0->1, 1->1, 1->0, 0->0 each seen). Inputs
  change in PC's valleys; each output carries 10 fF. Each output is read at the first stage's
  peak of the vector's cycle, then each later stage's clock's first peak after the stage before
  (iecrl_dff's Q at PC2's peak, iecrl_dffpc's at the next PC peak): the output the functional
  model says is high must be at least 1.60 V and the other at most 0.10 V.
- The driven bench (`serec/sim/driven.py`), per corner on the same extraction: the cell's inputs
  are not ideal sources settled in the valley but library cells on the same PC ramp, whose
  outputs rise with the ramp the cell evaluates on, as in a block. Each input pair comes from a
  driver whose own inputs change in PC's valleys; three configurations, each a circuit of its own
  in one ngspice run: an X1 iecrl_buf, the cell's own kind at X1 (its P1/P2 option's X1), and the
  cell itself (a flip-flop: the buffer only; an X1 cell: the buffer and itself). The cell's
  outputs carry its rated load (10 fF x its drive), each driver's outputs its own rated load
  besides the cell's inputs. Every vector of the bullet above, at 20 MHz (the SDC's period, 0.05 ns
  steps: within 0.1 mV of 0.02 ns on the cells tried, in half the time); a driver with several
  inputs takes the vectors giving the wanted bit in turn. Pass: every read
  right by the levels above (and the flip-flop's stored level below), and the high rail through
  90 % of the peak (char.slew_pct's upper fraction) between its ramp's start and its read, the
  instant after which the Liberty writes a through arc a full period late. The X2/X4 drives are
  sized with it (Cells, Drives).
- The flip-flop's stored level (iecrl_dff, whose Q/QB are held on PC2; iecrl_dffpc's are on PC
  again and are judged at every read): in each cycle after which it keeps its bit (the next D is the
  same), the higher of Q/QB at the end of PC2's low phase (its valley) must be at least
  `signoff.stored_min` = 0.69 V. The limit is what the next stage needs: the smallest DC input
  level an extracted iecrl_buf on PC still resolves is 0.686 V at tt and 0.664 V at ss
  (`serec clocks --study`, Resolve threshold; a test re-measures it, holds stored_min at or above
  it and shows 10 mV above resolving and 10 mV below not). Measured: 0.736 V tt, 0.693 V ss.
  When D changes, stage 1 writes the new bit while stage 2 is low, so nothing is held then; the
  next gates have already decided on Q at 1.35 V or more (reports/clocking.md).
- The reported figures (`worst_high`, `worst_low`, and the flip-flop's `worst_stored`, per
  corner in the sign-off JSON) are compared with benches written apart from serec/sim
  (`tests/cases/levels_1in.sp`, `levels_2in.sp`, `levels_dff.sp`: their own clocks, sources,
  input sequence, functions and measurements) on the same extracted netlist: within 20 uV, 2 %
  and 2 mV (measured: equal to the printed digits), tight enough that a halved or doubled
  figure, a swapped sense and the best level taken for the worst all fail. The hand decks'
  clocks are repeated PWLs: ngspice 45's PULSE with PW 0 and TR + TF = PER stays near 0.9 V in
  its valleys (seen here; the earlier 1in/2in decks had it and agreed only at the peaks).
- CMOS cells (serec/sim/cmos.py, on the R+C extraction, tt and ss; windows in
  serec/sim/cmos_limits.yaml with their reasons): cmos_inv switching point within VPWR/2 +- 50 mV
  (measured 0.862 V tt, 0.891 V ss) and each edge at most 140 ps into 10 fF from a 100 ps input
  ramp (tpLH/tpHL 105/70 ps tt, 115/86 ps ss); tie HI >= 1.60 V and LO <= 0.10 V with 10 uA
  drawn from HI and pushed into LO (1.685/0.031 V tt, 1.658/0.047 V ss). Each figure is checked
  against a hand bench (tests/cases/cmos_*.sp) by a different method.
- The cascade dff -> iecrl_buf -> iecrl_nand2 -> iecrl_xor2 -> dff on the extracted cells
  (serec/sim/pipeline.py; 10 fF on every output besides the next gates) at 5 to 100 MHz:
  highest frequency with every read right 40 MHz at tt, 20 MHz at ss (reports/cascade.md,
  regenerated and compared by the tests; a hand deck, tests/cases/cascade_hand.sp, passes at
  the figure and fails at the next frequency on the same reads).
- `serec pins`, committed LEF (lef/) equal to the regenerated, and a KLayout XOR of diff,
  poly, li1 and met1 against every cell of sky130_fd_sc_hd: no equal cell.
- Limits, each with a case just past it on each side and one just inside: levels at
  1.599/1.601 V and 0.099/0.101 V, the stored level 1 mV either side of stored_min, the resolve
  threshold 10 mV either side, access points 1/2, DRC counts 1/0 (and both DRC tools at exactly
  poly.2 and one 5 nm step closer; a fill's nwell split at nwell.2a and one step under), a LEF
  pin rectangle moved by one 5 nm step, the CMOS windows and the clock-track clearances.
- Liberty, Verilog, STA and energy: see "Liberty, Verilog and STA" below and reports/energy.md.
- Damaged copies, made by the tests from a freshly drawn cell: poly and met1 spacing cut below
  the rule in iecrl_nand2 (both DRC tools), P1-P2 cross-coupling cut in iecrl_buf (LVS and
  simulation), A/AB swapped on iecrl_xor2 (simulation), the inner node of iecrl_nand2's series
  stack cut (LVS, and simulation fails exactly the A = B = 1 vectors), the only contact of B in
  iecrl_nand2 removed (LVS), the flip-flop's M cut from stage 2 (LVS and simulation), its two
  clocks swapped in the bench (simulation), cmos_inv's input contact removed (LVS), a fill
  cell's nwell split and a one-site gap in a row (DRC: nwell.2a), a LEF pin of iecrl_xor2
  moved off its shape and a LEF pin shrunk to one track, a complement pin moved onto its
  partner's track (`pins`). Each wrapper is also shown failing on a damaged kit cell
  (tests/test_signoff_*.py).
- The other cells (tests/test_21_more_cells.py), after everything above: each of the 19 signed off
  once (`serec signoff`'s steps: DRC in both tools between taps and in its own 3-row array, LVS,
  pins, committed LEF, kit XOR, the extracted simulation at tt and ss on every vector), the cells
  in parallel, one tool run a core, a drive's standard and hvt forms in one worker (one routed
  plan); the levels against the hand benches (iecrl_mux2 and its variants on
  `tests/cases/levels_3in.sp`: (A0 A1 S) counted up and down); every cell of the library in one
  mixed 3-row array; `serec size --pload hvt --load 20` on one iterate; the table's X2/X4 entries
  against the drive rule on reports/drives/ (the pick at exactly X1's lag stays, 0.1 ps past it
  another is taken). Damaged copies: iecrl_mux2's select and data (S/SB and A1/A1B) exchanged
  (LVS, and simulation fails exactly the (A0, A1, S) = (1, 0, 1) and (1, 1, 0) vectors),
  n2n2p_nand2's cross-coupled NMOS cut from YB (LVS), an hvt cell without its hvtp (LVS: P1/P2
  extract as pfet_01v8), a long-L cell drawn at 0.15 um (LVS property errors), an X4 cell drawn
  with X1's devices (LVS property errors; the rule keeps X4's pull-downs at X1's, so X1's latch).

**What a test session runs once** (tests/conftest.py). Every cell is drawn, signed off and
extracted once a session: the central cells by `signed_central` (tap and fill1 through the `serec
draw` and `serec signoff` commands, which test_03_tap judges), the cells after them by
`signed_more`; each group is characterized once (`char_core`, `char_more`) from those drawings and
extractions. What drew, extracted, simulated or checked the same cells again takes these runs
instead: the Liberty regeneration (test_13, test_22), the energy report (test_14: the drawings and
extractions, and its toggling points, which are the characterization's: the same energy.per_cycle
on the same extraction), the cascade (test_12), the re-simulation (test_16), test_02's LVS, the
fill cells' DRC and LVS, the datasheets. Runs that share nothing go side by side: the two xor2
sizing loops (half the cores each), the kit-cell block and its hand bench, the fill cells' DRC
layouts, every datasheet page. Where the session has 3 cores or more, two runs start with it at
the lowest priority (nice 19), so they take the cores the tests leave idle rather than waiting for
their module, and end with it (on 2 cores the tests' pools leave next to nothing idle, and the
fixtures run in their turn):
the cells after the central ones are signed off and characterized by tests/more_cells.py (their
tests still come after the central cells, the block and the Liberty arcs, and wait for it), and
tests/warm.py draws the longest routing searches of the sized cells into the session's plan memo
(a drawing from the memo is the same layout). `python3 bench/ci_cost.py run [--cpus 0,1] --out
DIR` runs .ci/run on a fresh clone of HEAD as CI does and `python3 bench/ci_cost.py report DIR`
prints each test file's wall and CPU seconds and the Magic, netgen, KLayout and ngspice runs per
cell; reports/ci_cost.md holds its figures, each with the commit and command. Measured so at
7925595: .ci/run took 1437 s (24.0 min) on this machine's 8 cores, against 1756 s for b54d80c, the
commit before these changes (its CI run); on 2 cores (taskset -c 0,1) b54d80c took 3957 s
(65.9 min, other work beside it at times) and b42fe35 (7925595's code) 2721 s (45.4 min, other
work on the other cores for part of it; an earlier form with the early runs on 2 cores was on
course for more than 60 minutes, and is why they start only from 3 cores). With blocks/allcells,
418e37d took 1046 s (17.4 min) on 8 cores and 2566 s (42.8 min) on 2, nothing else running.
With the driven bench in every I-ECRL cell's sign-off and every sizing iterate, dcb341e took
1360 s (22.7 min) on 8 cores and 3077 s (51.3 min) on 2, nothing else running: within SPEC's 60
minutes, past the 45 of 418e37d's headroom (test_20's two xor2 sizing runs 177 -> 352 s on 2
cores, their workers drawing and extracting the driven bench's drivers again each batch; the
cells' sign-off in test_14's fixtures 1195 -> 1387 s) (reports/ci_cost.md). With iecrl_dffpc and the flip-flop read bench, 5ba4f14 took 1591 s (26.5 min) on 8 cores and
3081 s (51.3 min) on 2, nothing else running (reports/ci_cost.md, flop8 and flop2); a second
2-core run, of adb333b, took 3424 s (57.1 min), every multi-process file's CPU time about a tenth
higher on the same decks (flop2b). The same code on a fresh clone of d3bfa7f took 3297 s (55.0 min) on 8
cores with every file's CPU time about twice flop8's, the single-process files' too: the machine ran
slower per core that day (back8; no 2-core run was made then).

Tool facts guarded against are in ../shared/TOOLS.md (Magic exits 0 on Tcl errors, netgen exits
0 on mismatch, the KLayout deck checks nothing without its switches, ngspice exits 0 on failed
measurements; Magic only prints a note on an unknown extraction style, so the wrapper checks the
style took). Magic makes a port only of a label on a pin shape (datatype 16), so every pin label
sits on one.

## Blocks: how to write one (`serec block NAME`)

A block is a folder blocks/NAME/ (or any folder, `serec block NAME --dir DIR`) of three files:

- **NAME.v**, a structural Verilog netlist: one module NAME, port, input, output and wire
  declarations, and instances of cells of `serec cells` with named pins (`.A(x)`); no assign, no
  positional pins. Every I-ECRL signal is a pair of nets (x, xb) on the cell's true and
  complement pins; every instance's PC and PC2 pins on the block's ports PC and PC2 (the tracks
  they run on). The tap and fill cells are the flow's, not the netlist's.
- **config.yaml**: `block: NAME`, `verilog: NAME.v`, `clocks: [PC, PC2]` (the block's power-clock
  ports, each named as the template's track), the floorplan (rows, sites a row, core origin and
  margin on the site and row grid, the utilisation range the flow must land in), `taps.distance`,
  the straps (`pdn`), placement density and pin layers, routing layers, `or_seed` and the
  router's iteration count, and optionally `pc_freq_mhz`, the block's power-clock frequency (one
  of char.freqs_mhz; the sign-off frequency, 20 MHz, when absent), which its SDC, STA and
  transient follow. blocks/demo3ff/config.yaml says what each one does.
- **stimulus.yaml**: `inputs` (port: a string of 0 and 1, one bit a PC cycle), `dual_rail` (the
  inputs whose complement port, name + B, is driven as their inverse), `outputs` (the read outputs,
  each with its complement name + B, each driven by a gate on PC: reads are at PC's peak) and
  `unread`, the start-up cycles not read (default 0): every read from there on must be known from
  every start state of the flip-flops.

`serec block` checks all three before any tool runs (serec/block/design.py): an unknown cell, a
pin its cell lacks or left open, a port the netlist lacks, a clock that is not on a track or a
cell's clock pin on another net, an output no gate on PC drives, an input without a sequence, a
read of iecrl_dff's Q or QB other than by an iecrl_buf, a
missing or garbled file each get one line and exit 1, and nothing is written. A stimulus that
leaves a read to the flip-flops' unknown start is refused the same way after the gate-level
function (iverilog, the only tool run before it) and before OpenROAD. Then the flow of the
block demo3ff below runs as it is, for any block; each cell's verdicts (serec/block/verdicts.py)
and reports/blocks.md (`python3 -m serec.block.table`) say, for every cell of every block, whether
it was routed and passed DRC and LVS, whether its reads were right at tt and ss, and STA's verdict
on its paths beside the simulation's. A cell that drives a read output is judged by its own
reads and the slack of the paths ending there; a cell that drives none (the flip-flop, the CMOS
cells) through the outputs its fan-out reaches whose drivers are judged right.

## The block demo3ff (`serec block demo3ff`)

The proof that the cells are a library: blocks/demo3ff/demo3ff.v, a structural netlist written in
the style of ISCAS s27 (its header states the function): two iecrl_dffpc (ff5, ff7) and an
iecrl_dff (ff6), ten I-ECRL gates (1 iecrl_buf, 7 iecrl_nand2, 2 iecrl_xor2), a cmos_inv making
the complement rail of the single-rail input G3, and a tie whose constant rails turn a NAND into
a reader of Q7. The state feeds back through the flip-flops; the iecrl_dffpc's Q is read directly
(g14 reads Q5), the iecrl_dff's is taken first by its buffer (Cells: the flip-flop read on PC),
and no path has more than four gates on PC between flip-flops, inputs and outputs (iecrl_dffpc's
third stage counted), within the measured cascade depth.

**Flow** (blocks/flow.tcl, one OpenROAD script for any block, its inputs from the rule table and
blocks/demo3ff/config.yaml; serec/block/route.py runs it with one thread and refuses any
error line, a pdngen drop and disagreeing router counts). Our own platform (blocks/platform/):
sky130hd's tech LEF by path (layers and vias only), our site, cell LEFs and Liberty, our
make_tracks.tcl; never a kit cell. initialize_floorplan on serec16t (6 rows of 48 sites, core
origin on the track grid), tapcell with `tap` (also the row ends; every row's taps checked
against template.tap_spacing), the power grid (blocks/platform/pdn.tcl), global and detailed
placement, filler_placement with fill8/4/2/1 (every row checked full), global and detailed
routing (fixed -or_seed, the iteration count a count).

**Power clocks.** Routed as signals they stop the router (DRT-0206, same-net pins that touch), so
both are secondary power nets. pdngen builds VPWR/VGND (met1 followpins, met4 straps) and PC:
met1 stripes on its track in R0 and MX rows and one met4 strap, its block pin a square at the
strap's top end. pdngen cannot build PC2 (it drops any met1 stripe within 0.28 um of another
net's grid shape, and track 14 is 0.14 um from VPWR, with only a warning): the flow draws PC2 as
PC's grid translated to its own track and strap. One strap per clock on purpose: with two, a cut
strap changed no connectivity and nothing could catch it; with one, a cut leaves rows floating,
which LVS sees. The flow then checks that every row's rails and both clock tracks are reached by
a via stack from a pinned strap of their own net, and fails otherwise.

**Sign-off of the routed block** (serec/block/flow.py; the steps after routing in parallel):
Magic merges the cells' GDS, the tech LEF and the DEF into one GDS; Magic drc(full) and the
kit's KLayout deck on it; netgen LVS of its Magic extraction against the SPICE written from the
Verilog and each cell's LVS reference, the one its single-cell sign-off uses (the hand schematic,
a variant's at its sizes; serec/views/structural.py; the tap and fill cells hold no device);
OpenRCX on the routed database with the kit's rules of the corner (tt nom, ss max) and OpenSTA
with our Liberty and the corner's SDC, which the run writes from the table (SPEC's sdc.* rows; ss
with the derate; a test holds it to SPEC); OpenSTA again with the same Liberty and SDC on the net
loads of the block's own R+C extraction (serec/block/loads.py: each net's capacitance in Magic's
extraction of the merged GDS less what the cells' own extractions hold on their pins), and each
corner's verdict is the lesser slack of the two. Magic puts about twice OpenRCX's capacitance on
a routed net (parity6 at tt: 3.5 to 13.9 fF on a chain net beyond the cells against OpenRCX's 2.6
to 6.1; OpenRCX sees the routes over a field, Magic over the cells' shapes beneath them), and the
transient runs on Magic's: on OpenRCX's loads alone STA met parity6 at 20 MHz and tt, which the
extracted simulation reads wrong. The Magic R+C extraction of the whole block compared
with the LVS extraction in netgen (its devices on the nets its resistors join: the simulated
circuit must be the signed-off one), then simulated at tt and ss, 20 MHz, over the 24-cycle
input sequence of blocks/demo3ff/stimulus.yaml (serec/block/sim.py: one ngspice run, one
thread, KLU, each source through 1 ohm), every output rail read at PC's peak of every cycle
against the block's function and the levels of SPEC. The function is the gate-level simulation
of the same netlist with our Verilog views in iverilog without their delays
(serec/block/rtlsim.py); the same simulation with the views' delays (typical entry) must read
the same, a check of its own. The flip-flops start unknown (x in Verilog, discharged in the
transient): the function is run from all eight start states and every read must be the same
known value in all of them (G0 = G1 = 1 in cycle 0 and G0 = 1 in cycle 1 set the state), else
the run refuses the stimulus in one line before any other tool runs.

Measured (reports/demo3ff.md, made by `python3 -m serec.signoff.block_report reports/demo3ff.md`
at commit 49df1d2, its timing again at f6f5b6e): 15 cells, 20 taps and 32 fills in 6 rows, core 22.08 x 32.64 um (720.69 um2),
utilisation 68.8 % with the taps (54.9 % logic); router violations 0; Magic 0, KLayout 0; LVS
unique match, and the R+C extraction the same circuit; worst setup / hold slack 5.53 / 2.45 ns at
tt and 0.99 / 2.58 ns at ss, the lesser of the two views of the wires (on OpenRCX's alone 6.17 and
3.60 ns of setup; the Liberty of this depth model, the block SDC with no path from a data input
through an I-ECRL output: `python3 -m serec.block.table` at 8899eba; 2.34 and 1.16 ns of setup
before the depth chains' arcs); 96 of 96 reads right at tt and ss (worst high 1.787 V tt, 1.783 V
ss); `serec block demo3ff` took 52 s on 8 cores. Energy per cycle of the block (net, PC + PC2 +
VPWR, from its flattened extraction) against the same function from sky130_fd_sc_hd cells
(blocks/demo3ff/kit: Yosys with the kit's Liberty, its drc_exclude.cells kept out; 3 dfxtp_1 and
9 gates, 111.36 um2; the kit's SPICE, which has no wiring): at tt 149 / 196 / 321 fJ at 5 / 20 /
100 MHz against the kit's 174 fJ at every frequency (1.17x / 0.89x / 0.54x); at ss 191 / 263 /
366 fJ. The block reads every cycle right up to 60 MHz at tt (1 read wrong at 60 MHz, 12 at 100)
and up to 20 MHz at ss (1 wrong at 40, 12 at 60, 22 at 100 MHz). With three iecrl_dff (commit
6f3a390, the same flow) it drew 123 / 159 / 284 fJ at tt and read right up to 60 MHz at tt and 40
MHz at ss. The cells' own toggling figures (reports/energy.md at 20 MHz tt: iecrl_dffpc 29.1 fJ,
iecrl_dff 19.2 and iecrl_buf 13.0) account for about 7 of the 36 fJ the block draws more at 20
MHz tt (ff5's buffer is gone; ff7's Q goes through the stage-3 buffer and the NAND on the tie);
the rest is not traced yet. The figures since 6f3a390 come from the flattened extraction, which gives every device
its junctions and matches the LVS extraction (the block's earlier, hierarchical extraction gave
66 of its 98 devices no junction areas and drew 131 fJ at 20 MHz tt).

**Proof that can fail** (tests/test_03b_block.py, right after the central cells): the reported
worst levels and energy against a bench written apart from serec/sim on the same extraction
(tests/cases/demo3ff_hand.sp, within 0.5 mV and 1 %); damaged copies of the routed DEF
(tests/blockdamage.py), each caught: a routed met1 wire of g8 moved onto its partner g8b (LVS),
the one met4 strap of PC and of PC2 cut between rows (LVS; both DRC tools stay at 0), a fill
cell removed where it leaves a gap (Magic nwell.2a, KLayout nwell.2a), one read of the
reference flipped (the compare); an input sequence without its initialising cycles (the
reference refuses it); router 1, a DRC count of 1, slack -0.1 ps against 0, levels 0.1 mV past
each limit.

## The block allcells (`serec block allcells`)

blocks/allcells/allcells.v uses every logic cell of `serec cells` (26; the tap and the four fills
come from the flow), written so that every gate is fed by other library cells on the same PC
ramp, as in a design: inputs A, B, C (dual rail) and D (single rail, a cmos_inv makes DB) are
registered in three iecrl_dffpc, read directly, and an iecrl_dff (the fourth, holding state, its
D the xor of the second flip-flop's Q and B) whose Q its iecrl_buf takes first; fourteen depth-1
gates (iecrl_nand2, iecrl_xor2, iecrl_or2, iecrl_buf, one NAND with a tie input) read a
flip-flop's Q (or that buffer) and an input; the 22 depth-2 gates, every
kind and drive and P1/P2 option (nine iecrl_or2, nine iecrl_mux2, iecrl_nand2, iecrl_xor2,
iecrl_buf, n2n2p_nand2), read the depth-1 gates and each drives one read output pair. No net
drives more than four inputs. 8 rows of 108 sites; 24 cycles, the first two unread (the stateful
flip-flop's start). tests/test_03d_allcells.py runs it right after demo3ff and holds the netlist
to what it is for (every cell, depth 2 on PC's ramp after a flip-flop for every kind and drive, no gate fed by
inputs alone, the fanout limit; each seen to fail on a damaged copy).

Measured (`python3 -m serec.block.table reports/blocks.md` at commit 49df1d2, reports/blocks.md;
its timing again at f6f5b6e, below):
43 cells, 46 taps and 84 fills in 8 rows, core 49.68 x 43.52 um, utilisation 67.4 % with the
taps, router violations 8, 4, 7, 0; Magic 0, KLayout 0, LVS unique match, and its flattened R+C
extraction the LVS extraction's circuit at tt and ss. Every read right, 968 of 968 at tt and at
ss (worst high 1.782 V at tt, 1.628 V at ss; worst low 1.4 and 14.3 mV), so all 26 cells read
right at both corners; STA meets at both corners for every timed cell (worst setup slack +2.11 ns
at tt, +0.72 ns at ss) and agrees with the simulation on all 25 cells it times. Energy per cycle
at 20 MHz: 1393 fJ at tt, 2043 fJ at ss. Before the three flip-flops that take the inputs were
iecrl_dffpc (commit 21396ba: four iecrl_dff, each behind an iecrl_buf), 18 of 25 cells read right
at tt and 24 of 25 at ss: the wrong reads, in cycle 4 at tt and cycle 18 at ss, were all in the
fan-out of the flip-flops' buffers (not probed further; with iecrl_dffpc they are gone).
`serec block allcells` took 259 s on 8 cores at 49df1d2 (other runs beside it).
With the Liberty whose through arcs and setups come from the depth chains, timed on both views of
the wires (`python3 -m serec.block.table reports/blocks.md --blocks demo3ff,allcells,parity6` at
8899eba) the layout, the reads and the tt timing hold (worst setup +2.06 ns; +3.51 on OpenRCX's
view alone), but at ss STA fails 22 of the 25 timed cells the simulation reads right (listed
misses, SHORTFALLS row 24; on OpenRCX's view alone it failed five, by -0.23 to -1.91 ns): the
worst path (-43.42 ns) runs ff1's Q through u10, an iecrl_nand2 whose YB rail carries 39 fF in
the extraction's loads, and m2 to Y11B, and the stimulus toggled every net on it in cycle 3. u10's
arc there is 47.6 ns: its load lies between the 20 and 40 fF chains, and at 40 fF no gate of the
chain reads right at ss and 20 MHz (depth 0), where the model takes one period.

parity6 (blocks/parity6): six iecrl_dffpc registers feed five iecrl_xor2 in a row on one ramp, a
seventh takes the end, at its own frequency of 10 MHz (config.yaml pc_freq_mhz), deeper than the
xor2's depth at ss and 20 MHz (3). Measured at 8899eba (the same table run): routed, DRC 0 in
both tools, LVS unique; 88 of 88 reads right at tt and ss; STA meets at tt (worst setup +9.06 ns)
and fails at ss (-2.90 ns on the extraction's loads, +5.25 on OpenRCX's; a listed miss: its worst
path was never toggled end to end in one cycle by the stimulus). The same routed block at 20 MHz
(serec.block.flow.at_frequency on the run's own extractions, tests/test_03e_parity6.py) reads
wrong at both corners (the worst high rail 0.82 V at tt, 0.00 V at ss), and STA fails it at both
(-3.21 ns at tt, -23.93 at ss). On OpenRCX's view alone STA met it at tt (+1.02 ns): the chain's
nets carry 3.5 to 13.9 fF beyond the cells in the extraction the simulation runs on, about twice
OpenRCX's 2.6 to 6.1 fF (varying the depth chain one way at a time, on a copy of the chain with
lumped loads: the other input toggling or the chain started by an iecrl_dffpc left it right at
tt; the extraction's loads and the 10 fF on X5 made it read wrong).

## Liberty, Verilog and STA (`serec char all`)

`serec char all --corners tt,ss` characterizes every cell with devices (the central iecrl_buf,
iecrl_nand2, iecrl_xor2, iecrl_dff, iecrl_dffpc, cmos_inv, tie; then iecrl_or2 and iecrl_mux2 in every drive
and P1/P2 option, and n2n2p_nand2) on its Magic R+C extraction in each corner's style and writes
lib/serec_tt_025C_1v80.lib and lib/serec_ss_100C_1v80.lib, with tap and fill as cells of area and
supplies only (dont_use), so a flow reads one Liberty per corner; then verilog/<cell>.v from both.
Each cell is drawn once for both corners. Cells and corners run in parallel, one interactive
ngspice session a cell and corner (pipe mode, one thread, `alter` between points,
serec/sim/session.py and harness.py) for all its points. The gates' through arcs and every
input's setup come from lib/depth.yaml, the chains of `python3 -m serec.depth measure` (below,
Timing model), which `serec char` reads and checks against the table first (frequencies, loads,
arrival level): the order is `python3 -m serec.depth measure --loads 5,10,20,40` (`make depth`; `--loads 5 --merge` adds one load to the data; `python3 -m serec.depth stale` says whether every cell's extraction still matches it, `python3 -m serec.depth sources` records the drawings it came from), then `serec char all`, then
`python3 -m serec.depth report reports/depth.md`. The grid and limits are the table's
`char:` section (SPEC char.loads, char.freqs, limit.*), the SDC constants its `sdc:` section.

**What a characterization costs** (`python3 bench/char_cost.py [--rev REV] CELL ...` prints
core-seconds per cell and corner, user + sys of the run and of the ngspice and Magic it starts). A
run's cost is in proportion to its time steps (a two-cycle run of iecrl_or2: 184 / 95 / 50 ms at
T/1000, T/500, T/250), so: steps of at most T/250 (char.steps; the capacitance runs, whose input
edge is 0.5 ns, keep T/1000, char.cap_steps): against T/1000 every clock arc moved 0.4 ps at most
and hold less than its search's resolution. Runs end where nothing more is read: a hold point one
step after the outputs' read; a clock arc a quarter period after the peak (its fall is read down to
80 % of the peak, which the clock passes a tenth of a period after it). Where a run stops does not
change the time steps before it (ngspice's first and largest steps are set by the step given). The
depth chains run at T/500 (serec.sim.depth.STEPS): at T/250 an iecrl_xor2 chain at ss and 5 MHz
read right one gate deeper than at T/500, T/1000 and T/2000, which agree. A hold search starts from the boundary it
found at the previous frequency, scaled to this period, and steps out from it until the verdict
changes before bisecting, to the same resolution (1/1024 of the search range); a rail decided by
several vectors is searched on a further vector only where that vector fails at the boundary found
so far (it is then the worse one), so each rail's worst is still the one written; a point a search
has run already (a guess at an end of the range, the worst boundary tried before) is not run
again. Each cell is drawn once for both corners. The tests characterize each cell once a session
(tests/conftest.py: char_core, char_more), from the sign-off run's drawings and extractions; that
run serves the Liberty regeneration and the energy report's toggling points. Magic writes the same R+C extraction
in an order that changes from run to run, and ngspice's figures move with it (its roundoff and time
steps: one through arc at 5 MHz and 2 fF moved 0.24 ns, some 60-100 MHz setups 3.5 % between two
extractions of one GDS), so each extraction's elements are sorted (serec.signoff.magic.canonical)
and a characterization repeats exactly.

**Timing model** (also the Liberty header; serec/sim/char.py and serec/sim/depth.py measure it):
- A power clock (PC, PC2) is a clock pin (`clock : true`). Its rising edge is the start of its
  ramp and its falling edge its peak, as the SDC states them, and every figure related to a clock
  is measured from those instants. A rising data rail has *arrived* when it crosses half the peak
  (char.arrival_pct 50: the library's rising thresholds); a rail is *gone* when it falls below
  level_high (1.60 V, 88.9 %: the falling thresholds); falling transitions are 90-80 % (an I-ECRL
  rail follows its clock down only to about |Vtp|, 0.73 V at tt and 20 MHz, and floats there).
- **Why STA sees depth.** Every gate on PC evaluates during the same ramp: a gate decides only when
  its input's new high rail passes the NMOS threshold, while its old high rail (left at |Vtp| by
  the last cycle) already climbs with the clock; each gate of a chain decides a little later than
  the one before (about 1.3 ns for an iecrl_nand2 at tt and 20 MHz), and the first gate whose input
  comes too close to the peak keeps last cycle's value at full levels (../shared/TOOLS.md,
  "Single-ramp cascade depth"). At level_high that lag does not show: a gate that decided late
  rises to its clock within a fraction of a nanosecond, so every stage of a chain crosses 1.6 V
  within 0.2 ns of the clock until the chain is nearly at its end; the Liberty of that threshold
  gave through arcs of -0.13 to +0.15 ns and STA passed chains of any depth. At half the swing the
  lag adds up stage by stage, so the library measures there, and takes the through arcs and the
  setups from chains of its own gates (serec/sim/depth.py, `python3 -m serec.depth measure`,
  lib/depth.yaml): an input iecrl_buf whose input toggles every cycle, then gates of one kind on
  PC, each through one input, their other inputs from held iecrl_buf of their own, the load on
  every rail, simulated from the R+C extractions at each corner, frequency and load. A gate's
  through arc (every input rail to the output rail it raises) is the mean lag a gate adds along
  its chain up to the chain's depth, (A_N - A_0) / N with A_k the arrival of gate k's output and
  A_0 the input buffer's; an input's setup is its window at the sign-off load (10 fF), the latest
  arrival the chains allow: halfway between the latest input arrival read right (A_(N-1)) and the
  earliest read wrong (A_N) (setup_rising minus it, against the ramp start; setup_falling the
  peak's time less it, so a gate fed on the same ramp is checked in the same cycle). A
  flip-flop's D is measured against a chain of iecrl_buf with a copy of the flip-flop on every
  stage: the buffers go wrong before any flip-flop at every corner and frequency, so its window is
  the latest input the chain brought, read right. STA then adds one through arc per gate and fails
  a chain where its arrival passes the next gate's window; reports/depth.md has, for every chain
  (each input of each gate and a mixed chain) at each corner and frequency, STA on the chain at its
  depth, one gate longer and one gate shorter (tests/test_27_depth.py asserts it). The planted STA
  chain is the measured one: every rail carries the sign-off load besides its reader, the last
  gate also drives the next stage's input, and neither the held side inputs nor the head's input
  start a path (set_false_path: the bench sets the head's input in PC's valleys, so the head's
  output is its clock arc, not a through arc from an input rising with the ramp).
- **What STA says of the chains** (reports/depth.md, `python3 -m serec.depth report
  reports/depth.md`; the same STA in tests/test_27_depth.py): of the 636 chains one gate past
  their depth STA fails every one, at both corners and every frequency, and at ss without SPEC's
  derate too: the views are never optimistic on them. It also fails chains the simulation reads
  right (SHORTFALLS.md row 24 and its listed misses, one case a corner, frequency and cause): at
  their depth 73 of 318 at tt and 262 of 318 at ss, one gate shorter 29 of 294 and 110 of 262. By
  cause at tt: 26 meet without the 0.25 ns clock uncertainty, 45 fail on a path from a gate's own
  clock arc (the hvt and long-L variants at 5 and 10 MHz: with its inputs set in the valley the
  gate's output comes up to 5 ns later than where the chain brings it), 2 other (the mixed
  chain); at ss 184 meet without the late derate of 1.05, which multiplies clock arcs of up to
  55 ns at 5 MHz, mostly the ramp's own time, 29 on a gate's own clock arc and 49 other (36 at
  100 MHz). The cuts, one at a time, on the same chains and STA (reports/depth.md, "The cuts"):
  the Liberty of df2cbf9 fails 104 / 263 at their depth (tt / ss; 14 / 61 other), each through
  arc's own loads at the measured totals 74 / 262 (3 / 49 other), the 5 fF chains 73 / 262 (2 /
  49 other: the planted chains carry 10 fF, so the light columns hardly enter them; they serve the
  light nets of a routed block). A step variant, the late term from 0.01 fF past each point, failed
  108 / 278 and was not taken: a reader heavier than the chain's own next pin took the whole late
  term at once.
- **Load** (serec/views/depth.py, the model that turns the chains into arcs). A setup cannot
  depend on the load the gate drives, and a gate under more load reads wrong from an earlier input
  (iecrl_nand2 A at ss and 20 MHz: window 23.0 ns at 10 fF, 8.9 ns at 40 fF). So each input keeps
  its window at the sign-off load, and another load's is carried in the gate's through arc at that
  load: wherever the window there is earlier than the sign-off load's, the arc is the larger of the
  lag and the peak's time less that window, so a gate that reads wrong under that load, from an
  input its own setup let pass, puts its output after the peak, where every reader's setup and
  every block output's check fails. A chain's rail carries its load and the next gate's input, so
  each measured point stands at that total, the load plus the next pin's Liberty capacitance,
  which is how OpenSTA looks the table up: each through arc's table has loads of its own (index_2),
  those totals and char.loads_ff (the sign-off load among them, where the Verilog view reads its
  delays), so a chain at its measured load meets exactly its measured lag, and nothing later
  than that lag is interpolated to a lighter load: between two points the arc is the line between
  their values, and the late term of a heavier load grows from the sign-off point. Where a chain's
  input iecrl_buf itself read wrong
  (its rail carries the load and the first gate's input: at 40 fF from 60 MHz on, at 20 fF at
  100 MHz) or its first gate did (depth 0, where the 'lag' would be the head's own arrival), the
  point has no depth, and the arc is one full period there (on the line to its neighbours), as
  the characterization writes an output that misses its level. A load lighter than the lightest
  measured takes that point's lag (a lighter load adds less lag: at every point measured, the lag
  at a heavier load is the larger). lib/depth.yaml holds 5, 10, 20 and 40 fF; 2 fF is not measured.
  Each run carries the digest of its deck and of the extractions it reads and the commit that made
  it; a run is taken again from its folder only where those match (a key file beside its deck),
  Magic does not write one drawing's extraction as the same file twice (it numbers a net's pieces
  and orders the devices otherwise from run to run, and a capacitance's last digit can move), so
  lib/depth_sources.yaml (`python3 -m serec.depth sources`) records what the extractions came from:
  each cell's drawing (its GDS's shapes and labels) and each corner's extraction setup (Magic's
  version, the kit's Magic files, serec's extraction script and clean-up, the style). The command
  writes it only where each cell drawn now, extracted in a process of its own up to 8 times,
  reproduces the data's extraction file exactly (at a0b3a7b's code all 48 did, the last at the
  third attempt), and tests/test_27b_depth_data.py fails when a cell is drawn otherwise, a corner's
  setup changes, or the data no longer holds the extractions the record was made against. The
  5 fF chains (636 runs) took 2 h 23 min on 7 cores (be44ace's measuring code).
- **Depth** (lib/depth.yaml at its commit; reports/depth.md has every cell): the most gates of one
  kind after an input iecrl_buf that read right, 10 fF on every rail, at 5 / 10 / 20 / 40 / 60 /
  100 MHz:

  | gate | tt | ss |
  |---|---|---|
  | iecrl_buf | 50 / 24 / 11 / 5 / 3 / 1 | 41 / 20 / 9 / 4 / 2 / 0 |
  | iecrl_nand2 | 30 / 15 / 7 / 3 / 1 / 0 | 20 / 10 / 4 / 2 / 1 / 0 |
  | iecrl_xor2 | 22 / 11 / 5 / 2 / 1 / 0 | 13 / 6 / 3 / 1 / 0 / 0 |
  | iecrl_or2 | 26 / 12 / 6 / 2 / 1 / 0 | 16 / 8 / 3 / 1 / 1 / 0 |
  | iecrl_mux2 | 24 / 11 / 5 / 2 / 1 / 0 | 14 / 7 / 3 / 1 / 0 / 0 |
  | n2n2p_nand2 | 28 / 13 / 6 / 2 / 1 / 0 | 18 / 8 / 4 / 1 / 0 / 0 |
  | mixed (nand2, xor2, or2, mux2, n2n2p_nand2, buf) | 28 / 14 / 6 / 2 / 1 / 0 | 19 / 8 / 3 / 1 / 0 / 0 |

  The X2 and X4 drives hold about twice as many (iecrl_or2_4: 62 / 29 / 13 at tt to 20 MHz),
  the hvt and long-L options a few fewer than their X1. At 20 fF on every rail a chain holds
  about 60 % of that (iecrl_nand2 18 / 8 / 4 / 1 at tt to 40 MHz, 12 / 5 / 2 / 0 at ss), at 5 fF
  about 1.5 times as many (iecrl_nand2 43 / 22 / 10 / 5 / 3 / 1 at tt, 30 / 14 / 7 / 3 / 2 / 0 at
  ss; iecrl_buf 75 / 37 / 18 / 8 / 5 / 2 and 61 / 30 / 14 / 6 / 4 / 2).
- Each I-ECRL output: a `rising_edge` arc from its clock (the output arrived after the start of
  the ramp, inputs set in the valley before it, the latch flipping; the worst input vector) and a
  `falling_edge` arc (back below level_high after the peak). Its rising transition is written as
  its clock's own ramp (10-90 % of it): a rail rides its clock, every I-ECRL table is indexed by
  that transition, one row per frequency of char.freqs_mhz, so every stage of a chain reads its
  frequency's row (a measured transition shrinks along a chain and would slide to another
  frequency's row).
- Each input: `hold_rising` against the first stage's clock, the earliest the rail may fall below
  level_high, falling with the clock's slope as a recovering driver's rail does, with every output
  still right at its read; `setup_rising` and `setup_falling` as above.
- A point where an output does not reach 90 % of the peak before its read is written one full
  period late (listed in the Liberty header), and where a cell is wrong even with its input held
  from the valley to the peak (the flip-flop at 100 MHz) setup and hold are a full period: STA
  finds both late at any clock. The late points are at 40 MHz and above, as before the depth
  model (the clock arcs' runs are the same).
- Pin capacitance: the charge an input's source delivers over its edge, over VPWR; a clock's, over
  its ramp with no load, over the peak. Leakage: the mean power of every source at the operating
  point with the clocks at their peak, over the input vectors; below ngspice's current
  resolution (abstol, 1 pA, at VPWR) it is written 0 (the tie: both devices on at zero bias). Energy per cycle (serec/sim/energy.py, net of what
  returns, 10 fF per output, inputs toggling every cycle) is the clock pin's `internal_power`
  (rise_power; fall_power 0). max_capacitance 40 fF (the largest load) and max_fanout 4 on every
  output. A flip-flop's `ff` group is clocked on its output stage's clock with next_state D:
  iecrl_dff's on PC2 (stage 2 takes M, which holds D, as PC2 rises at PC's peak), iecrl_dffpc's on
  PC (its Q arcs are a gate's, from the PC ramp a period after D was taken). Every clock arc is
  measured from the ramp of its output's read (serec.sim.char.Cell.out_cycle).
- CMOS cells: ordinary combinational arcs over input transition (char.cmos_slews_ns) and load,
  between the same thresholds (a rising input at half the swing, a falling one at level_high);
  internal power is the supply's energy per output edge less, rising, the load's C V^2.

**Verilog** (serec/views/verilog.py, header of each file): an I-ECRL stage is level-sensitive on
its clock, transparent while the clock is 1 (from the rising edge at the ramp start to the peak)
with {Y, YB} = {f, !f} of the true inputs (f is the topology's `logic`; a pair whose rails are not
complementary gives x), holding while the clock is 0; the rails' return to zero is not modelled
(a digital RTZ simulation races at the phase boundaries). The flip-flop: stage 1 transparent
while PC is 1, stage 2 while PC2 is 1. Specify blocks carry the Liberty's rising_edge and through
arcs and setup_rising/hold_rising as `$setuphold`, (tt:tt:ss) at the sign-off point (20 MHz clock,
10 fF; through arcs at the driving rail's transition of that frequency; the inverter at 0.1 ns);
falling_edge arcs and setup_falling are not in the model. tests/test_15_verilog.py compiles every
view in iverilog, runs a testbench per cell generated from the functional model on every vector,
compares every specify number with the Liberty, and has Yosys read both files (`read_liberty
-lib`) without a warning.

**STA.** serec/views/sdc.py writes the SDC from the table (SPEC sdc.*, derate, limit.*; test_07
compares each value and sees each one changed): PC and PC2 with the table's waveforms, their
ramp as the clock transition, uncertainty 0.25 ns, inputs 0 ns after PC's rise, 10 fF on block
outputs and an output delay of 0 against the driving clock's falling edge (an output is valid at
its clock's peak, where it is read; a gate that reads wrong under more than the sign-off load has
its output put after the peak by its through arc, Timing model), max fanout 4 and max capacitance
40 fF, and at ss `set_timing_derate -early 0.95 -late 1.05`. The period is the block's own
(config.yaml `pc_freq_mhz`, one of char.freqs_mhz; signoff.pc_freq_mhz, 20 MHz, when absent): its
SDC, STA, transient and timed gate-level simulation (the views written at that frequency) follow it.
An input changing at PC's rise is the data of the ramp that edge starts (a zero-cycle path), so
its hold check is moved back one cycle (`set_multicycle_path -hold 1` from the inputs).
tests/test_13_liberty.py runs OpenSTA (OpenROAD's sta 3.1) on the flip-flop cascade of reports/cascade.md
(tests/cases/cascade_sta.v, the bench's netlist as a structural Verilog file written for it) at every corner and frequency of
the list: it meets setup and hold exactly where every read of the simulated cascade was right
(tt up to 40 MHz, ss up to 20 MHz; reports/cascade.md), and fails tt at 40 MHz with the XOR's
through arcs made twice as slow. It also regenerates both Liberty files and compares every number
with the committed ones (tol.liberty_regen: 1 % or, for times, 0.5 ps), and the damaged copies
(tests/libdamage.py) differ; tests/test_22_liberty_more.py does the same for the cells after the
central ones, starting from their sign-off run's drawings and extractions. tests/test_16_resim.py re-simulates
one arc of every cell and every entry type (delay, transition, setup, hold, capacitance, energy,
leakage) in hand decks written apart from serec/sim (tests/cases/resim_*.sp) and holds the
committed Liberty to them within 5 % or 2 ps, whichever is larger: a delay halved, cell_rise
swapped with cell_fall, an energy doubled and a best vector taken for the worst each fail it (the
setups come from the depth chains, and tests/test_27_depth.py holds every setup entry to
lib/depth.yaml's windows and catches a setup replaced by the hold). An I-ECRL delay is mostly its
clock's ramp (the ideal clock crosses half the peak 12.5 ns into the ramp at 20 MHz, of a
cell_rise of about 15.5 ns), so the clock arcs are compared as the cell's **own lag**: the
Liberty's table entry minus the ideal clock's crossing of the same threshold (the arrival level
rising, level_high falling), against the output's crossing minus the deck's clock crossing. Every cell with a clock arc (the four central I-ECRL cells and the 19
cells after them, each variant on its base's deck tests/cases/resim_lag_*.sp) is compared so at 2
and 40 fF and at 20 and 40 MHz (40 MHz: the fastest frequency where every cell's output is still
measured at 40 fF); a Liberty that wrote the bare clock crossing, a lag doubled and the 2 and
40 fF columns swapped each fail every one of these comparisons.

**Datasheets** (`serec datasheet CELL`, serec/views/datasheet.py): one A4 page per cell, drawn with
matplotlib, the cell's picture rendered from its GDS by KLayout's Python. Every number on the page
is a figure of a source (the Liberty files, reports/energy.md, the sign-off JSON, the rule table),
and tests/test_23_datasheet.py reads each PDF back (poppler's pdfinfo and pdftotext, which `make
setup` installs from Debian) and compares every number with its source, re-read apart from the
generator: one page each, no number unaccounted for, none left out; a figure changed, two figures
swapped and a two-page PDF are each caught.

## Layout of the repo

    tech/sky130_16t.yaml    the rule table
    serec/rules.py          load and check it (and the size boxes: size_box, with_sizes)
    serec/sizing.py         the sizing loop (serec size): iterates, the front, the chosen point
    serec/cells/            topologies (netlist.py), functional model (logic.py), the generator (generator.py), tap, fill
    serec/layout/           canvas, shared frame and contacts, grid router, abutment arrays
    serec/views/            CDL, LEF, Liberty (liberty.py; libparse.py reads it), Verilog, SDC
    serec/signoff/          Magic, KLayout, netgen, OpenSTA wrappers (a Tcl file per Magic job), flow,
                            the characterization run (charflow), demo3ff's energy report (block_report)
    serec/block/            a block: its files checked (design), OpenROAD (route), the flow and its
                            checks (flow), the function and timed reads in iverilog (rtlsim), the
                            transient of its extraction (sim), each cell's verdicts (verdicts),
                            reports/blocks.md (table)
    serec/sim/              ngspice benches: cells (bench), clocks, multi-cell decks (cascade),
                            the clocking study, the cascade (pipeline), the flip-flop read bench
                            (flopread), chains on one ramp: the depth, the through arcs and
                            setups, STA on the chains (depth), CMOS cells (cmos); one
                            interactive session a cell (session, harness) for the characterization
                            (char) and the energy per cycle (energy, energy_report); the kit-cell
                            version of demo3ff (kitblock); the sizing loop's cost terms of one cell
                            at one corner in one session (cost)
    schematics/             hand-written reference schematics
    lef/                    committed LEF of each cell and the site
    lib/                    committed Liberty, one file a corner (serec char all), and the chains'
                            figures it takes its through arcs and setups from (depth.yaml,
                            python3 -m serec.depth measure)
    verilog/                committed Verilog view of each cell (written from lib/)
    tests/cases/            the rule table's broken entries (rules_broken.yaml: each applied to the
                            table by the test), a malformed table, the hand-written benches
    reports/                clocking study (serec clocks --study), cascade (python -m serec.sim.cascade_report),
                            depth on one ramp (python3 -m serec.depth report reports/depth.md),
                            energy per cycle (python -m serec.sim.energy_report, with energy.svg),
                            the xor2 front of serec size (size_iecrl_xor2.png; the table is in Sizing)
    bench/                  benchmark scripts, not tests (size_speed.sh: the sizing loop's speed)
    tests/fixtures/         taken from elsewhere: the Sign-off constants section of ../shared/SPEC.md
    blocks/                 blocks of serec cells: flow.tcl (OpenROAD), rcx.tcl (OpenRCX), platform/
                            (our platform: tech LEF by path, site, cells, Liberty, tracks, power grid),
                            demo3ff/ (netlist, config, input sequence, kit/: the kit-cell
                            version's RTL and synthesis script), allcells/ (every logic cell),
                            parity6/ (five xor2 on one ramp between registers, at 10 MHz)
