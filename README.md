# serec

Improved-ECRL (I-ECRL) adiabatic standard cells for sky130A, drawn by a Python tool on gdstk
from one rule table, and signed off with the kit's own Magic, KLayout, netgen and ngspice set-up.
The target is ../shared/SPEC.md; what of it is not met yet is listed in [SHORTFALLS.md](SHORTFALLS.md).

## Two commands on a fresh machine

    make library     # installs serec (pip -e .) and gdstk for $PYTHON_EXE, draws every cell,
                     # signs each off; views in build/cells, reports in build/signoff/<cell>.json
    make test        # the test suite (pytest); .ci/run prints SHORTFALLS.md and runs this

Both need the kit at `$PDK_ROOT/sky130A` (default /opt/pdk) and magic, netgen, klayout and
ngspice on PATH. Without the kit every command and test stops with a message starting `nokit`.
The pip packages are gdstk, PyYAML and pytest (pyproject.toml); all are served by PyPI.

## Commands

    serec rules check tech/sky130_16t.yaml   exit 0, or one line per bad entry and exit 1
    serec draw iecrl_buf --out DIR           DIR/iecrl_buf.{gds,mag,cdl,lef} and DIR/serec16t.lef (site)
    serec draw tap --out DIR
    serec pins iecrl_buf [--lef FILE]        met1 access points per li1 pin; exit 1 if rejected
    serec signoff iecrl_buf --out DIR        DRC, LVS, extraction + simulation, pins, LEF, kit XOR

`python3 -m serec ...` is the same command.

## The rule table

`tech/sky130_16t.yaml` holds every layout number: GDS layers by the kit's names, the kit rules
the drawing uses (by the kit's rule names, um), the 16-track template and default device
sizes. `serec rules check` compares each rule with the kit's own value, read from the kit's
Magic tech file and KLayout deck (largest of the kit's low-voltage statements of that rule),
and checks presence, sign, the 5 nm grid, row height = 16 x 0.34 um and the template's
relations (pdiff inside nwell by difftap.8, clock tracks inside the row, ...).

Template: rows 5.44 um (16 met1 tracks of 0.34 um, first at 0.17), site `serec16t` 0.46 um,
VGND/VPWR met1 rails 0.48 um on the row edges with li1 rails under them, the power clock PC
on met1 track 12 (0.23 um wide, full cell width, abutting like a rail), nwell from 2.46 um
to 0.19 um past the top edge, nsdm below / psdm above 2.46 um (the tap swaps them, its edge
lowered by psdm.1 so implants never meet corner to corner), areaid.standardc over each cell.
Tap cells every 14.72 um or closer (LU.2/LU.3: 15 um).

## Cells

- **iecrl_buf** (3.22 x 5.44 um): dual rail, inputs A/AB, outputs Y/YB. P1/P2 cross-coupled
  sky130_fd_pr__pfet_01v8 (w 0.42, l 0.15) with sources on PC; N1/N2 nfet_01v8 (w 0.84,
  l 0.15) pull-downs to VGND. Columns drain|gate|source|gate|drain on the 0.46 um access grid,
  same order in both strips; the cross-coupling runs as two li1 bars between the strips.
  Body pins VPB/VNB as in the kit's cells; the tap ties them to VPWR/VGND in a row.
- **tap** (0.92 x 5.44 um): ntap to VPWR, ptap to VGND, PC passing through.

Topology lives in `serec/cells/netlist.py` (CDL is written from it). The LVS reference is
the hand-written SPICE in `schematics/` (subcircuit calls to sky130_fd_pr__*), never derived
from the layout or the topology; a test also runs netgen between the CDL and it.

## Pin access (`serec pins`)

An **access point** of an li1 pin is a point of the track grid — x on the vertical access grid
(0.23 + k x 0.46 um, the met2/li1 tracks; the site width so it survives placement), y on a
horizontal met1 track (0.17 + k x 0.34 um) — where an mcon square (mcon.1) centred on the
point lies wholly inside the pin's li1 port shapes, and the met1 pad around it (met1.5 along x,
met1.4 along y) stays inside the cell's width and keeps met1.2 from every met1 shape of other
pins and obstructions (measured square, slightly stricter than Euclidean at corners). Points are
counted from the LEF. A cell is rejected if a pin has fewer than two distinct access points, or
if a true/complement pair (Y/YB, A/AB) shares a track: a vertical grid line holding access
points of both.

## Sign-off, as the tests run it

- DRC: Magic `drc(full)` and the kit's KLayout deck `sky130A_mr.drc` with feol, beol and
  offgrid, on tap|cell|tap and on a 3-row array (middle row flipped, middle cell of each row
  mirrored). Zero errors. The KLayout report's items are counted by us; a missing rule group
  (no poly.2, m1.2 or poly_OFFGRID category) is an error. A lone cell shows nwell.4/LU.2/LU.3
  in full DRC, as it must; the tests assert this too.
- LVS: Magic extraction (`ext2spice lvs`) against `schematics/<cell>.spice` in netgen with
  the kit's setup; pass = "Circuits match uniquely." and no property errors. netgen will not
  compare a cell without devices: for the tap the extracted ports must equal the schematic's,
  with no device on either side.
- Simulation: Magic extraction with C, coupling C and extresist R, flattened; one ngspice
  session per corner (tt and ss, 27 C, one thread), `.tran ... uic` from a discharged start.
  Power clock: triangle 0 to 1.8 V at 20 MHz. Inputs A/AB change in the clock's valleys over
  six cycles (A = 1 1 0 0 1 0); each output is loaded with 5 fF. At every clock peak the high
  output must be at least 1.6 V and the low output below 0.1 V, with Y following A.
- `serec pins`, committed LEF (lef/) equal to the regenerated, and a KLayout XOR of diff,
  poly, li1 and met1 against every cell of sky130_fd_sc_hd: no equal cell.
- Damaged copies, made by the tests from a freshly drawn cell: poly and met1 spacing cut below
  the rule (both DRC tools), P1-P2 cross-coupling cut (LVS and simulation), the only licon of A
  removed (LVS), A/AB swapped (simulation), a LEF pin shrunk to one track and a complement pin
  moved onto its partner's track (`pins`). Each wrapper is also shown failing on a damaged kit
  cell (tests/test_signoff_*.py).

Tool facts guarded against are in ../shared/TOOLS.md (Magic exits 0 on Tcl errors, netgen exits
0 on mismatch, the KLayout deck checks nothing without its switches, ngspice exits 0 on failed
measurements). Magic makes a port only of a label on a pin shape (datatype 16), so every pin
label sits on one.

## Layout of the repo

    tech/sky130_16t.yaml    the rule table
    serec/rules.py          load and check it
    serec/cells/            topologies and cell drawings
    serec/layout/           canvas, shared frame and contacts, abutment arrays
    serec/views/            CDL, LEF
    serec/signoff/          Magic, KLayout, netgen wrappers (a Tcl file per Magic job), flow
    serec/sim/              ngspice bench
    schematics/             hand-written reference schematics
    lef/                    committed LEF of each cell and the site
    tests/cases/            broken rule tables
