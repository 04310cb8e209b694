# vela-carry

## 1 Design

vela-carry is a library of full-adder cells for the IHP SG13G2 process. The cells are drawn for
the carry and sum paths of mult8, an 8x8 unsigned array multiplier with registered outputs, and
each cell is hardened or measured against single-event transients and mismatch. Every cell starts
from one xschem schematic, which is the only source of its circuit. A klayout.db script draws its
layout on the sg13g2_stdcell row, and the LEF abstract and the CDL are generated from those two.

The library holds ten cells in two parts. Table 1 gives their state in this release.

| Part | Cell | Function | State |
|---|---|---|---|
| 1 | vc_maj3_x1 | X = MAJ(A,B,C) | drawn, passes the drawn checks of `signoff` |
| 1 | vc_fa_mirror_x1 | S = A^B^CI, CO = MAJ(A,B,CI) | drawn, passes the drawn checks of `signoff` |
| 1 | vc_ha_x1 | S = A^B, CO = A&B | drawn, passes the drawn checks of `signoff` |
| 1 | vc_fa_mirror_ts | as vc_fa_mirror_x1, every device at three times the width | drawn, passes the drawn checks of `signoff` |
| 2 | vc_fa_mirror_x2, vc_fa_mirror_dc, vc_fa_hybrid_x1, vc_fa_tga_x1, vc_fa_tfa_x1, vc_xor3_x1 | full adders and a three-input XOR | waits for part 1 to route in mult8 |

## 2 Cells

### 2.1 vc_maj3_x1

The majority cell is the carry stage of the 28-transistor mirror adder followed by an output
inverter, twelve sg13_lv devices of length 0.13 um. The NMOS stage pulls the inverted carry
`carry_n` low through A and B in series, or through C and either of A and B in parallel, and the
PMOS stage mirrors it. All devices have the base widths of spec/vela_carry.toml, 0.70 um for
NMOS and 0.94 um for PMOS.

The pins follow the kit's naming. The antenna areas below are those that `make` wrote into
lef/vc_maj3_x1.lef for this release, and tests/test_lef.py holds them to a hand calculation.

| Pin | Direction | Gate area, um2 | Drain area, um2 |
|---|---|---|---|
| A | input | 0.4264 | |
| B | input | 0.4264 | |
| C | input | 0.2132 | |
| X | output | | 0.5576 |
| VDD, VSS | supply rails on Metal1 | | |

The layout is one diffusion strip with the gates in the order A, B, C, B, A and the inverter
gate, so both halves share every gate column. The two inner nodes that touch three devices are
joined by Metal1 runs inside their diffusion, and the carry node rises beside the inverter, so
the space between the devices holds only the three input landings. All signal wiring is on
Metal1. Every pin has a Metal1 landing of at least 0.29 um by 0.21 um for a Via1.

Eight sites is the least this strip fits in. Six gates with four contacted regions and one open
series gap need 3.245 um between the diffusion ends (tests/test_layout.py sums it by hand), and the ends must stay 0.105 um inside the
cell so that two abutted cells keep the 0.21 um diffusion space, which makes 3.455 um, more than
the 3.36 um of seven sites.

### 2.2 Rule for the pass-transistor adders

vc_fa_hybrid_x1, vc_fa_tga_x1 and vc_fa_tfa_x1 must not join an input pin to an output pin through
a channel. A transmission-gate adder that passes CI to CO would, in a chain of six, charge every
stage's load from one driver through the series gates, so the delay grows as 21 RC where the
Liberty tables add 6 RC, and the load on CO would appear on CI. Every input pin of these cells
therefore drives only transistor gates, and every output pin is driven by a static inverter or
gate. The added transistors count in the comparison with the kit.

### 2.3 Rules for the yield figures

A cell counts as correct in the yield benches and in the Monte Carlo bench only when both outputs
are right after each of the 56 ordered changes between the eight input vectors (the twelve
changes of four vectors for the half adder). A bench that only counts from 000 to 111 reaches
vector 110 from 101, where the carry node is already low, and cannot see a carry stage too weak
to pull it down from 010.

Each 500-sample result of `make mc-full` records digests of the extracted netlist and of the yield
bench it ran on. CI compares both with the current ones, and a cell whose digests differ gets its
pending yield row back, so a 99 % figure never stands for a circuit that has changed since.

### 2.4 vc_fa_mirror_x1

The full adder is the 28-transistor mirror adder. Its carry stage is that of vc_maj3_x1 and pulls
`carry_n` low. The sum stage pulls `sum_n` low through A, B and CI in series, or through any one
of them and `carry_n`, and the PMOS stage mirrors both. Two inverters drive S from `sum_n` and CO
from `carry_n`. Every device has the base widths.

In the branch through `carry_n` the `carry_n` device sits next to `sum_n` and the three parallel
inputs next to the rail, so the node between them rests at the rail while an input is on. The
design review measured the other order, with `carry_n` next to the rail, in a schematic probe at
the slow corner (ss, 1.08 V, 125 C, 4 fF loads, 50 ps ramps): every sum arc was 1.19 to 1.41
times slower, A to S 425 ps against 350 ps (design review K5). The same probe, run again on this
release's extracted cell, gave 341 ps from A, 346 ps from B and 318 ps from CI to S.

The pins are those of Table 1. The antenna areas below are those that `make` wrote into
lef/vc_fa_mirror_x1.lef for this release, and tests/test_lef.py holds them to a hand sum of the
gate columns and drain regions that each pin reaches.

| Pin | Direction | Gate area, um2 | Drain area, um2 |
|---|---|---|---|
| A | input | 0.8528 | |
| B | input | 0.8528 | |
| CI | input | 0.6396 | |
| S | output | | 0.5576 |
| CO | output | | 0.5576 |
| VDD, VSS | supply rails on Metal1 | | |

The layout has three diffusion strips. The series strip runs from the S inverter through the
series branch (A, B, CI) to the `carry_n` gate of the sum stage, the parallel strip holds the
three parallel inputs, and the carry strip is the strip of vc_maj3_x1 ending in the CO inverter.
Each input owns one landing level between the devices across all strips, A the lowest, CI the
middle one and B the highest, so the three input bars never cross. `sum_n` runs along the inner
Metal1 row to a riser beside the S inverter, as `carry_n` does beside the CO inverter.

The `carry_n` gate of the sum stage lies inside the spans of all three input bars, so no landing
level is free for its contact. Its poly therefore turns into the 0.44 um break after the series
strip and takes a contact there at the height of the NMOS rail-side row, while the node below it
crosses the break on the inner rows into the parallel strip. The carry node reaches that contact
on one 4.6 um Metal2 bar along the rail-side NMOS row, from an extra contact in its own region of
the carry strip. The LEF lists the bar as an obstruction, and tests/test_lef.py holds every
Metal2 shape wholly under an OBS rectangle and every signal pin to at least one Via1 whose Metal2
keeps Mn.b from that obstruction. S and CO are 0.21 um walls that take a Via1 at one x only, off
the Metal2 tracks (design review K9).

### 2.5 vc_fa_mirror_ts

The transistor-sizing variant has the circuit of vc_fa_mirror_x1 with every device three times as
wide, as the thesis on soft errors in full adders does with its fins (section 4.4 of that thesis),
re-sized for 1.2 V sg13_lv devices. Each device is three fingers of the base width, so every gate
stays a straight rectangle of the x1 size. tests/test_cdl.py holds every device of the CDL to
three times the matching device of vc_fa_mirror_x1, in three fingers, with the same nodes and
length. The design review's timing probe of section 2.4, run on this release's extracted cell,
gave both outputs right after all 24 single-input changes at the slow corner, with sum arcs of
at most 289 ps from A, 299 ps from B and 274 ps from CI into the same 4 fF.

| Pin | Direction | Gate area, um2 | Drain area, um2 |
|---|---|---|---|
| A | input | 2.5584 | |
| B | input | 2.5584 | |
| CI | input | 1.9188 | |
| S | output | | 1.1808 |
| CO | output | | 1.1808 |
| VDD, VSS | supply rails on Metal1 | | |

The three strips keep the order of vc_fa_mirror_x1 with the three fingers of each device side by
side, so every inner node meets its neighbours in alternate regions. Each such pair takes the two
Metal1 rows of the device, one node a row, and neighbouring fingers of one input share a contact
through a poly bridge. `sum_n` and `carry_n` cannot reach their inverters on Metal1. `sum_n` goes
on a Metal2 bar along the inner NMOS row from the series branch to the S inverter, and `carry_n`
on a Metal2 bar along the rail-side NMOS row from the `carry_n` contact in the first break to the
CO inverter, with short Metal2 risers to their PMOS halves. Each output has two drain walls
joined on the lowest level, and each inverter's three gates share one poly plate, contacted
between two fingers. The series nodes, which the x1 cell leaves as uncontacted gaps, are
contacted and joined here, so they carry 4.5 to 6.8 times the x1 capacitance rather than three
times, in the design review's capacitance probe run again on this release's extraction (design
review K10).

### 2.6 vc_ha_x1

The half adder is fourteen static CMOS devices at the base widths. A NAND gate and an inverter
give CO, so CO settles two stages after A and B. A NOR gate of A and B gives `nor_out`, and a
second NOR of `nor_out` and CO gives S, which is high when one input is high and CO is low. The
other order, S from an AOI gate and CO from S, would put the carry three stages deep.

| Pin | Direction | Gate area, um2 | Drain area, um2 |
|---|---|---|---|
| A | input | 0.4264 | |
| B | input | 0.4264 | |
| S | output | | 0.6655 |
| CO | output | | 0.7462 |
| VDD, VSS | supply rails on Metal1 | | |

Each diffusion has four nets of odd degree, so the devices take two strips, the sum strip with
both NOR gates and the carry strip with the NAND gate and the inverter. CO runs from its wall at
the right side along the middle level back to its NOR gate beside S, so `nand_out` and `nor_out`
cannot cross it on Metal1. Each of those two nodes therefore joins its NMOS and PMOS drains
through its own gate poly, with contacts on the lowest and highest levels. A lies on the lowest
level and B on the highest, each with a landing grown into a free stretch of a diffusion row.
All wiring is Metal1 and poly. The PMOS ends sit 0.11 um inside the cell sides, since the kit's
pSD reaches only 0.07 um past a side and pSD.c needs 0.18 um.

### 2.7 Area against the kit

Table 2 compares each cell with its kit equivalent, the same function mapped onto sg13g2_stdcell
by Yosys through synth/kit_equivalent.tcl, with the area summed from the kit's typical Liberty.
The figures were printed by `make area` in the build stage of .ci/run on a fresh clone of this
release. The three-times variant is compared with the same kit mapping as the full adder, since
its function is the same.

| Cell | Sites | Width, um | Area, um2 | Kit equivalent | Kit area, um2 | Ratio |
|---|---|---|---|---|---|---|
| vc_maj3_x1 | 8 | 3.84 | 14.52 | 2 sg13g2_nand2_1 + sg13g2_o21ai_1 | 23.59 | 0.62 |
| vc_fa_mirror_x1 | 18 | 8.64 | 32.66 | sg13g2_a21o_1 + sg13g2_and2_1 + 2 sg13g2_xor2_1 | 50.80 | 0.64 |
| vc_fa_mirror_ts | 49 | 23.52 | 88.91 | sg13g2_a21o_1 + sg13g2_and2_1 + 2 sg13g2_xor2_1 | 50.80 | 1.75 |
| vc_ha_x1 | 10 | 4.80 | 18.14 | sg13g2_and2_1 + sg13g2_xor2_1 | 23.59 | 0.77 |

The widths are the least these plans fit in, and tests/test_layout.py sums each one by hand. The
full adder's three strips, its two breaks and the two 0.105 um margins need 8.63 um, more than
the 8.16 um of seventeen sites, the three-times variant needs 23.18 um against 23.04 um for 48
sites, and the half adder 4.79 um against 4.32 um for nine (tests/test_half.py).

## 3 Row and rules

Every value of the row is read from the kit's files by src/vela_carry/kit.py and never typed in.
The site, the rail rectangles and the pins come from sg13g2_stdcell.lef, and the NWell and pSD
edges, the tie strips and their contact pitch come from the kit's GDS, read where the shapes cross
the sides of sg13g2_inv_1. Tests compare that template with six other kit cells and with the drawn
cells, since `signoff` does not judge the rail width.

Design rule values are read as the kit's DRC deck reads them. The deck merges
sg13g2_tech_mod.json with sg13g2_tech_default.json so that the default table wins on a shared key
and the other table only adds keys, and the extra rules state their values in the text of
sg13g2_maximal.drc. A rule that the layout asks for and none of these files holds stops the build
with its name.

Table 3 gives the vertical stack that src/vela_carry/layout/mirror.py derives from those rules for
the base widths, as drawn by the build of this release.

| Item | From, um | To, um | Limited by |
|---|---|---|---|
| NMOS diffusion | 0.48 | 1.18 | pSD.j from the substrate tie implant |
| gate landing 1 (A) | 1.32 | 1.48 | Cnt.e from the NMOS |
| pin landing 2 (C or CI, and the A and B pins) | 1.66 | 1.88 | M1.b from landings 1 and 3 |
| gate landing 3 (B, inverter) | 2.06 | 2.22 | Cnt.e from the PMOS |
| PMOS diffusion | 2.36 | 3.30 | pSD.i inside the PMOS implant |

## 4 Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, xschem, KLayout, Yosys and the
sign-off command `signoff` on the PATH. Two commands do all the rest on a fresh clone.

| Command | Does |
|---|---|
| `make` | makes a Python environment in build/venv, then the CDL, GDS and LEF of every listed cell, and prints Table 2 |
| `make check` | runs the tests and `signoff run signoff/vela_carry.toml` whole |

Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending with its reason. `make views` copies the built CDL and LEF
into cdl/ and lef/, which are never edited by hand.

## 5 Views

Each view is made from the one before it. Table 4 lists them.

| View | Path | Made by | Committed |
|---|---|---|---|
| Schematic and symbol | xschem/CELL.sch, xschem/CELL.sym | drawn in xschem | yes |
| CDL | cdl/CELL.cdl | `python -m vela_carry.netlist`, xschem in batch with `set lvs_netlist 1` | yes |
| Layout script | layout/CELL.py | written on the layout library src/vela_carry/layout | yes |
| GDS | build/gds/CELL.gds | the layout script | no |
| LEF | lef/CELL.lef | `python -m vela_carry.lef` from the GDS and CDL | yes |
| Extracted netlist | build/extracted/CELL.spice | `signoff extract signoff/vela_carry.toml CELL` | no |

Without lvs_netlist xschem writes the subcircuit header as a comment, so the CDL would hold no
subcircuit. tests/test_cdl.py holds each CDL to a real `.subckt` line in the symbol's pin order.

The LEF gives ANTENNAGATEAREA on each input and ANTENNADIFFAREA on each output, computed from the
gates and drain regions that the pin's Metal1 reaches, as the kit's LEF does. Metal2 inside a cell
is listed as OBS on Metal2. `signoff`'s lef check accepted a metal shape that its PIN covered only
in part on a probe cell, so tests/test_lef.py holds every Metal1 and Metal2 shape of the GDS wholly
under a PIN or OBS rectangle.

## 6 Sign-off and open items

signoff/vela_carry.toml includes the locked limits signoff/vela_carry.limits.toml, lists the
cells and their views, and names the committed views that `signoff` rebuilds. signoff/pending
holds a row, with its reason, for every figure not met and every cell, row, fault and study of
the specification not built yet. Rows under vela_carry are judged by `signoff`, and the others are
the project's own. A row whose reason starts with 'tool:' marks a fault of `signoff` itself and
names the project's check that stands in. No release is cut while the list holds a row.

Each fault that the specification names is planted by a patch in tests/faults, applied by
`signoff` to a copy of the project. The specified cut of an inner node in the carry stage of
vc_fa_mirror_x1 is planted in the shared carry stage, where it opens `pmos_shared`, and lvs
catches it on vc_fa_mirror_x1. A second cut opens `nmos_shared` of the same stage, and lvs
catches it on vc_maj3_x1. The other faults wait for the parts they test.

.ci/run installs what it uses, runs `make` and `make check` with an empty HOME, prints the time of
each stage and then signoff/pending, and fails when a test fails or the sign-off run ends in FAIL
or ERROR.

## 7 Packages

Every Python package that the plan names is served by PyPI and installed by `make` into
build/venv: klayout, numpy, pytest, matplotlib and jinja2.
