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
| 1 | vc_maj3_x1 | X = MAJ(A,B,C) | drawn and characterised, passes the drawn and model checks and the yield screen of `signoff`, routes clean in the dense block of section 8 and in mult8 (section 9) |
| 1 | vc_fa_mirror_x1 | S = A^B^CI, CO = MAJ(A,B,CI) | drawn and characterised, passes the drawn and model checks and the yield screen of `signoff`, routes clean in the dense block of section 8 and in mult8 (section 9) |
| 1 | vc_ha_x1 | S = A^B, CO = A&B | drawn and characterised, passes the drawn and model checks and the yield screen of `signoff`, routes clean in the dense block of section 8 and in mult8 (section 9) |
| 1 | vc_fa_mirror_ts | as vc_fa_mirror_x1, every device at three times the width | drawn and characterised, passes the drawn and model checks and the yield screen of `signoff`, routes clean in the dense block of section 8 and in mult8 (section 9) |
| 2 | vc_fa_mirror_x2, vc_fa_mirror_dc, vc_fa_hybrid_x1, vc_fa_tga_x1, vc_fa_tfa_x1, vc_xor3_x1 | full adders and a three-input XOR | not drawn yet, for the reason that signoff/pending gives |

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
Metal1. Every pin has a Metal1 landing of at least 0.29 um by 0.21 um for a Via1, and each
input landing runs on along the middle level towards its neighbours (section 2.8).

Eight sites is the least this strip fits in. Six gates with four contacted regions and one open
series gap need 3.245 um between the diffusion ends (tests/test_layout.py sums it by hand). The
end at A must stay 0.105 um inside the cell so that two abutted cells keep the 0.21 um diffusion
space, and the end at the X wall 0.26 um (section 2.8), which makes 3.61 um, more than the
3.36 um of seven sites.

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
to pull it down from 010. The yield benches of section 7 take such a walk, and section 7.3 shows
a carry stage with an open pull-down that counting order passes and the walk does not. The Monte
Carlo bench is not written yet.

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
times slower, A to S 425 ps against 350 ps (design review K5). The same probe, run again on the
extracted cell of commit 10065ad, before the pin redraw of section 2.8, gave 341 ps from A,
346 ps from B and 318 ps from CI to S.

The pins follow the kit's naming. The antenna areas below are those that `make` wrote into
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
keeps Mn.b from that obstruction. S and CO are walls that reach out to the pin clearance of
section 2.8 at the two cell sides, which cost the cell one site in this release.

### 2.5 vc_fa_mirror_ts

The transistor-sizing variant has the circuit of vc_fa_mirror_x1 with every device three times as
wide, as the thesis on soft errors in full adders does with its fins (section 4.4 of that thesis),
re-sized for 1.2 V sg13_lv devices. Each device is three fingers of the base width, so every gate
stays a straight rectangle of the x1 size. tests/test_cdl.py holds every device of the CDL to
three times the matching device of vc_fa_mirror_x1, in three fingers, with the same nodes and
length. The design review's timing probe of section 2.4, run on the extracted cell of commit 10065ad,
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
times, in the design review's capacitance probe run again on the extraction of commit 10065ad (design
review K10).

### 2.6 vc_ha_x1

The half adder is fourteen static CMOS devices at the base widths. A NAND gate of A and B gives
`nand_out`, and an inverter of `nand_out` drives CO. An OAI21 gate gives `sum_n`, which is low
when `nand_out` and either input are high, and a second inverter of `sum_n` drives S. Both outputs
come from inverters and no output pin drives a gate inside the cell, so the delay to S does not
depend on the load on CO (design review K16). CO settles two stages after A and B, and S three.

The pins follow the kit's naming. The antenna areas below are those that `make` wrote into
lef/vc_ha_x1.lef for this release, and tests/test_lef.py holds them to a hand calculation.

| Pin | Direction | Gate area, um2 | Drain area, um2 |
|---|---|---|---|
| A | input | 0.4264 | |
| B | input | 0.4264 | |
| S | output | | 0.5576 |
| CO | output | | 0.5576 |
| VDD, VSS | supply rails on Metal1 | | |

Four NMOS nets have odd degree, so the devices take two strips. The sum strip holds the S
inverter and the OAI21 gate, with the gates in the order `sum_n`, `nand_out`, A, B. The carry
strip holds the NAND gate and the CO inverter, with the gates A, B and `nand_out`. Every inner
region is contacted, and S and CO are walls at the two cell sides.

`sum_n` and `nand_out` each join their NMOS and PMOS drains on the inner diffusion rows at one
Metal1 riser, which stands on the gate of their inverter beside the output wall. `sum_n` joins its
two stacks only at that riser, so the middle levels stay open and `nand_out` runs along the middle
level from its own riser to its gate in the sum strip. A lies on the lowest level and B on the
highest, and each has a landing for a Via1 grown into a free stretch of a diffusion row between
the strips. All wiring is Metal1 and poly.

Each riser keeps M1.b from its wall, which puts its gate contact 0.085 um off the centre of the
gate, towards the next gate. That next gate therefore takes its contact two levels away. The
`nand_out` contact in the sum strip is on the highest level, beside the `sum_n` contact on the
lowest, and the `nand_out` contact in the carry strip is on the lowest level, beside B on the
highest.

### 2.7 Area against the kit

Table 2 compares each cell with its kit equivalent, the same function mapped onto sg13g2_stdcell
by Yosys through synth/kit_equivalent.tcl, with the area summed from the kit's typical Liberty.
The figures were printed by `make area` in the build stage of .ci/run on a fresh clone of this
release. The three-times variant is compared with the same kit mapping as the full adder, since
its function is the same.

| Cell | Sites | Width, um | Area, um2 | Kit equivalent | Kit area, um2 | Ratio |
|---|---|---|---|---|---|---|
| vc_maj3_x1 | 8 | 3.84 | 14.52 | 2 sg13g2_nand2_1 + sg13g2_o21ai_1 | 23.59 | 0.62 |
| vc_fa_mirror_x1 | 19 | 9.12 | 34.47 | sg13g2_a21o_1 + sg13g2_and2_1 + 2 sg13g2_xor2_1 | 50.80 | 0.68 |
| vc_fa_mirror_ts | 49 | 23.52 | 88.91 | sg13g2_a21o_1 + sg13g2_and2_1 + 2 sg13g2_xor2_1 | 50.80 | 1.75 |
| vc_ha_x1 | 11 | 5.28 | 19.96 | sg13g2_and2_1 + sg13g2_xor2_1 | 23.59 | 0.85 |

The widths are the least these plans fit in, and tests/test_layout.py sums each one by hand.
Every cell with an output wall at a cell side keeps a 0.26 um margin of diffusion there, so that
the wall reaches the pin clearance of section 2.8 with room for a Via1 landing. The full adder's
three strips, its two breaks and two such margins need 8.94 um, more than the 8.64 um of eighteen
sites, so vc_fa_mirror_x1 grew from 18 to 19 sites in this release. The three-times variant needs
23.49 um against 23.52 um for its 49 sites and did not grow. The half adder needs 4.90 um against
4.80 um for ten sites, so it grew from 10 to 11 (tests/test_half.py). Any plan of the half adder
needs two strips, and the least of them, 4.70 um with these margins, would fit ten sites, but it
puts both inverters in one strip between the output walls, where one of their inputs could be
reached only on Metal2.

### 2.8 Pin access

The router reaches a pin through a Via1 from a vertical Metal2 track. The ORFS platform lays those
tracks at a 0.42 um pitch from the die origin (its make_tracks.tcl), over cells on 0.48 um sites,
so a cell meets them in seven phases 0.06 um apart. Every signal pin keeps its Metal1 at least
0.22 um from both cell sides. A Via1 centred on the outer edge of a pin spreads the widest of the
kit's Via1 pads, 0.145 um, past that edge, and the nearest metal that a kit cell draws at its
side lies 0.105 um inside it (the A pin of sg13g2_and2_1), so the pad keeps the 0.18 um of M1.b
from any neighbour. src/vela_carry/kit.py derives the clearance from sg13g2_tech.lef,
sg13g2_stdcell.lef and the rule deck, and the layout reads it there.

Each output wall reaches from its contacts out to the clearance. Beside the risers, which run
along the wall for more than 1 um, the wall keeps within the 0.30 um width of M1.e, and it takes
its full width only at the rail-side rows. Each input landing runs on along the middle level
towards the nearest other metal. Table 3 gives the on-track Via1 positions of each pin as
`make access` (src/vela_carry/views/pin_access.py) wrote them into build/reports/pin_access.txt
in this release's build. A position is an x on a track at which one of the kit's Via1 pads lies
wholly on the pin's Metal1. The platform columns give the phases of seven at which the pin has a
position, and the least and greatest count at one phase. The LEF column counts positions on the
0.48 um Metal2 tracks of sg13g2_tech.lef, which meet every cell in one phase. `make` stops when a
pin comes nearer a side than the clearance or has no position at any phase.

| Cell | Pin | Platform phases | Least | Most | LEF grid | Side distance, um |
|---|---|---|---|---|---|---|
| vc_maj3_x1 | A | 6 | 0 | 1 | 1 | 0.220 |
| vc_maj3_x1 | B | 1 | 0 | 1 | 0 | 1.025 |
| vc_maj3_x1 | C | 7 | 2 | 3 | 2 | 1.085 |
| vc_maj3_x1 | X | 2 | 0 | 1 | 0 | 0.220 |
| vc_fa_mirror_x1 | A | 7 | 1 | 1 | 1 | 1.120 |
| vc_fa_mirror_x1 | B | 7 | 1 | 1 | 1 | 1.135 |
| vc_fa_mirror_x1 | CI | 7 | 11 | 12 | 10 | 2.000 |
| vc_fa_mirror_x1 | S | 2 | 0 | 1 | 0 | 0.220 |
| vc_fa_mirror_x1 | CO | 2 | 0 | 1 | 0 | 0.220 |
| vc_fa_mirror_ts | A | 7 | 4 | 5 | 4 | 1.730 |
| vc_fa_mirror_ts | B | 7 | 2 | 3 | 3 | 4.105 |
| vc_fa_mirror_ts | CI | 7 | 28 | 29 | 24 | 5.650 |
| vc_fa_mirror_ts | S | 2 | 0 | 1 | 0 | 0.220 |
| vc_fa_mirror_ts | CO | 2 | 0 | 1 | 0 | 0.220 |
| vc_ha_x1 | A | 1 | 0 | 1 | 0 | 1.745 |
| vc_ha_x1 | B | 7 | 2 | 3 | 2 | 1.235 |
| vc_ha_x1 | S | 4 | 0 | 1 | 1 | 0.220 |
| vc_ha_x1 | CO | 4 | 0 | 1 | 1 | 0.220 |

Before this release S and CO of vc_fa_mirror_x1 stood 0.13 um from the cell sides, and no output
wall of the four cells had a position at any phase. Every pin of the kit's sg13g2_inv_1,
sg13g2_nand2_1 and sg13g2_a21o_1 has a position on the LEF's grid, which tests/test_pin_access.py
holds, and the kit's pins meet the platform's tracks in one to seven phases. The walls of the full
adders have room between the clearance and the riser for positions at two phases, and a position
at every phase would take a wall of 0.57 um, about a site more for each output. The pins with
fewer than seven phases stand in signoff/pending as case:output_track_access. The dense routing
test of section 8 routes them clean at every phase.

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

Table 4 gives the vertical stack that src/vela_carry/layout/mirror.py derives from those rules for
the base widths, as drawn by the build of this release.

| Item | From, um | To, um | Limited by |
|---|---|---|---|
| NMOS diffusion | 0.48 | 1.18 | pSD.j from the substrate tie implant |
| gate landing 1 (A) | 1.32 | 1.48 | Cnt.e from the NMOS |
| pin landing 2 (C or CI, and the A and B pins) | 1.66 | 1.88 | M1.b from landings 1 and 3 |
| gate landing 3 (B, inverter) | 2.06 | 2.22 | Cnt.e from the PMOS |
| PMOS diffusion | 2.36 | 3.30 | pSD.i inside the PMOS implant |

## 4 Use

### 4.1 Commands

The project needs the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, the ORFS platform
ihp-sg13g2 under `$FLOW_HOME/platforms`, xschem, KLayout, Yosys, ngspice with its shared library
libngspice, OpenSTA (`sta`), OpenROAD, Icarus Verilog, Verilator and the sign-off command
`signoff` on the PATH. Two commands do all the rest on a fresh clone.

| Command | Does |
|---|---|
| `make` | makes a Python environment in build/venv, then the CDL, GDS, LEF, extracted netlist, Liberty, Verilog and yield bench of every listed cell and the reference Liberty of two kit cells, prints Tables 2, 3 and 13, runs the path bench of section 9.5, and places and routes mult8 and its reference block |
| `make check` | runs the tests, `signoff run signoff/vela_carry.toml`, `signoff run signoff/mult8.toml` for mult8 and again with `-D block=mult8-kit` for the reference block, and `signoff run signoff/kit_reference.toml`, each whole |

Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending with its reason. `make views` copies the built CDL, LEF,
Liberty, Verilog and yield benches into cdl/, lef/, lib/, verilog/ and benches/, and those copies
are never edited by hand. The path bench benches/mult8_path.* is written by hand (section 9.5). The characteriser runs `WORKERS` ngspice workers, by default one for each core
(`make WORKERS=2`). `make edge` measures the input edge of section 6.2 again and rewrites
signoff/input_edge.toml, which only a change of the kit or of that method calls for. `make dense`
routes the dense block of section 8 on its own, and `make mult8` runs the flows of section 9.

### 4.2 In a block

The cells take their place in an ORFS design on the ihp-sg13g2 platform beside sg13g2_stdcell.
CoreSite is defined in the kit's sg13g2_stdcell.lef, so a flow reads that file before the
library's LEF, as ORFS does with its platform files. Table 5 gives the views a design adds.

| View | Files | Used as |
|---|---|---|
| LEF | lef/CELL.lef | ADDITIONAL_LEFS |
| Liberty | lib/vela_carry_typ_1p20V_25C.lib, lib/vela_carry_slow_1p08V_125C.lib, lib/vela_carry_fast_1p32V_m40C.lib | ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS, ADDITIONAL_FAST_LIBS |
| GDS | build/gds/CELL.gds, made by `make gds` | ADDITIONAL_GDS |
| CDL | cdl/CELL.cdl | LVS, with the kit's sg13g2_stdcell.cdl |
| Verilog | verilog/CELL.v | simulation only |

The Verilog models carry specify blocks whose polarity and ifnone paths Yosys does not read, as
with the kit's own models, so synthesis takes the cells from the Liberty. ABC maps no cell with
two outputs, so a design instantiates the full and half adders by name. ABC may pick vc_maj3_x1
for majority logic, and a design that does not want it lists the cell in DONT_USE_CELLS. The
platform sets MATCH_CELL_FOOTPRINT, and each cell's footprint in the Liberty is its own name. A
footprint alone does not stop every resizing path (design review R9), so a design sets dont_touch
on its adder instances before the first timing repair, as mult8 does in section 9.4.

## 5 Views

Each view is made from the one before it. Table 6 lists them.

| View | Path | Made by | Committed |
|---|---|---|---|
| Schematic and symbol | xschem/CELL.sch, xschem/CELL.sym | drawn in xschem | yes |
| CDL | cdl/CELL.cdl | `python -m vela_carry.views.netlist`, xschem in batch with `set lvs_netlist 1` | yes |
| Layout script | layout/CELL.py | written on the layout library src/vela_carry/layout | yes |
| GDS | build/gds/CELL.gds | the layout script | no |
| LEF | lef/CELL.lef | `python -m vela_carry.views.lef` from the GDS and CDL | yes |
| Pin access report | build/reports/pin_access.txt | `python -m vela_carry.views.pin_access` (`make access`) from the LEFs | no |
| Dense block | block/dense/dense_block.v, block/dense/rows.toml | `python -m vela_carry.block.dense` from the LEFs | yes |
| Extracted netlist | build/extracted/CELL.spice | `signoff extract signoff/vela_carry.toml CELL` | no |
| Input edge | signoff/input_edge.toml | `python -m vela_carry.models.buffer_edge` (`make edge`), ngspice on the extracted sg13g2_buf_1 | yes |
| Liberty | lib/vela_carry_CORNER.lib | `python -m vela_carry.models.characterise`, ngspice on the extracted netlists | yes |
| Verilog | verilog/CELL.v | `python -m vela_carry.models.verilog` from the typical Liberty | yes |
| Yield bench | benches/yield_CELL.sp | `python -m vela_carry.studies.yield_bench` from the CDL's pins and the walk | yes |

Without lvs_netlist xschem writes the subcircuit header as a comment, so the CDL would hold no
subcircuit. tests/test_cdl.py holds each CDL to a real `.subckt` line in the symbol's pin order.

The LEF gives ANTENNAGATEAREA on each input and ANTENNADIFFAREA on each output, computed from the
gates and drain regions that the pin's Metal1 reaches, as the kit's LEF does. Metal2 inside a cell
is listed as OBS on Metal2. `signoff`'s lef check accepted a metal shape that its PIN covered only
in part on a probe cell, so tests/test_lef.py holds every Metal1 and Metal2 shape of the GDS wholly
under a PIN or OBS rectangle.

## 6 Timing and power models

### 6.1 Characterisation

src/vela_carry/models/characterise.py writes one NLDM Liberty for each locked corner,
lib/vela_carry_typ_1p20V_25C.lib, lib/vela_carry_slow_1p08V_125C.lib and
lib/vela_carry_fast_1p32V_m40C.lib, through the jinja2 template
src/vela_carry/templates/liberty.lib.j2. Its ngspice runs use the kit's models at the corner and
the very netlist that `signoff extract signoff/vela_carry.toml CELL` writes, which `signoff` also
simulates. Units and thresholds are those of sg13g2_stdcell, as spec/vela_carry.toml holds them.

Each table has seven slews and nine loads. The slews are the kit's own, 0.0186 to 2.5074 ns. The
loads are the kit's seven, 0.001 to 0.3 pF, and two more, 0.003 and 0.008 pF, inside the kit's
first load span, where delay and transition bend too far from a straight line for a table read
between 0.001 and 0.0234 pF (section 6.4). Every kit index stays a grid entry, so the tables
compare with sg13g2_stdcell's entry by entry at its points, and the nominal point of 0.0966 ns
and 0.0234 pF, where the Verilog delays and the capacitances are taken, is one of them.

For each input pin and each state of the other inputs, one transient for each table point drives
the pin up and back down while the other inputs hold, with the point's capacitor on every output.
The input edge is the output edge of the kit's sg13g2_buf_1 of section 6.2, scaled so that its 20
to 80 % time is the table's slew, and the falling edge is its mirror. A state in which the pin
moves no output gets one transient for each slew at the nominal load of spec/vela_carry.toml
(0.0234 pF), for the pin's own energy. Table 7 gives how each Liberty item is taken from these
runs.

| Liberty item | Taken as |
|---|---|
| cell_rise, cell_fall | from the 50 % point of the input edge to the output's last 50 % crossing |
| rise_transition, fall_transition | between the output's last 20 % and 80 % crossings |
| timing groups | one for each input, output and side state, with its `when` and sdf_cond, and the sense that the function gives in that state |
| rise_power, fall_power of an output | the mean of VDD times the charge through the VDD source and VDD times the charge through the VSS source over the edge's window, less the mean leakage of both over the same time and half of C times VDD times how far each moved load swung towards its new rail in the window, shared evenly between the outputs that the edge moved |
| rise_power, fall_power of an input | the same energy for a change that moves no output, with its `when`, at each slew of the grid |
| capacitance | charge from the input's source while its edge lasts, over the swing, the mean at the nominal point (0.0966 ns, 0.0234 pF) over the states in which the pin moves an output, with the least and greatest over every grid point of those states as its ranges |
| leakage_power | power from VDD and from the inputs held high, at the operating point in each input state, and cell_leakage_power as their mean |
| max_capacitance, max_transition | the last load and slew of the tables, 0.3 pF and 2.5074 ns |
| cell_footprint | the cell's own name, so that the flow never swaps one adder for another |

Each edge takes the mean of the energy through both supplies, as the kit books it, so an
inverting arc shares its internal energy between rise_power and fall_power. Booked on the edge
where VDD supplies it, as commit 74c4bf9 did, sg13g2_inv_1 at the nominal point gave -0.36 fJ
on the rising input and 3.94 fJ on the falling one. The mean of both supplies gives 1.87 and
1.72 fJ, and the sum moves by 0.1 %. The kit's Liberty gives 1.75 and 1.71 fJ for the same two
edges. The inverter was also run in a deck of its own with a straight ramp, and both supply
currents were summed by hand, giving 1.851 and 1.698 fJ against 1.851 and 1.698 fJ from the
characteriser. These figures come from the helpers of tests/test_characterise.py, run on this
release's extraction of the kit cell while it was made, and the tests hold the same bounds.

A pin that moves no output in a state sees no Miller charge through the cell, so such states
would pull the capacitance down. The states that move no output therefore stay out of the
capacitance and its ranges. The charge is taken while the input edge lasts, so a fast edge into a
heavy load, which ends before the output moves, carries less Miller charge than a slow one, and
the ranges span the grid as the kit's do. In the typical reference Liberty of section 6.4,
sg13g2_inv_1 read 3.09 to 3.10 fF with the charge of the whole window, where the kit gives 2.58
to 3.27 fF, and reads 2.24 to 3.10 fF with the charge of the edge, 3.01 fF at the nominal point
against the kit's 2.87 fF. Table 8 gives both kinds of state at the typical corner, as `make`
wrote them into build/reports/characterise_vela_carry.txt for this release. Every input of the
full adders and of vc_ha_x1 moves S in every state, so only vc_maj3_x1 has states of the second
kind.

| Cell | Pin | States that move an output, fF | Other states, fF |
|---|---|---|---|
| vc_maj3_x1 | A | 5.77 | 4.95 |
| vc_maj3_x1 | B | 5.61 | 4.33 |
| vc_maj3_x1 | C | 3.27 | 2.32 |
| vc_fa_mirror_x1 | A, B, CI | 11.64, 10.95, 8.54 | none |
| vc_fa_mirror_ts | A, B, CI | 32.48, 30.35, 23.56 | none |
| vc_ha_x1 | A, B | 4.77, 5.23 | none |

Inputs held high feed the gate leakage of their devices, which at the fast corner can be several
times the current from VDD. Leakage therefore counts the power of every source, as the kit's
Liberty does. A probe of sg13g2_inv_1 at the typical corner, not kept in the project, gave 54 pW
from VDD and 25 pW from A held high, against 82.5 pW for that state in the kit's Liberty.

The sum arcs are non-unate. Each side state has a timing group of its own with the sense that it
gives, so no side state stands for another. An edge of A that moves both S and CO of a full adder
gives half of its energy to the group of each output, and a tool that adds both groups counts it
once, as `signoff`'s arcs check does.

Each worker keeps one ngspice alive through libngspice, in its own run folder under
build/characterise with the kit's .spiceinit and PDK=ihp-sg13g2, on one thread. It reads a cell's
bench once and then alters only sources and loads, and each step destroys its plot once it is
measured. tests/test_ngspice.py holds a live session within 4 MB over 250 steps, where kept plots
grew it by 13.5 MB (design review R8). The runs use reltol=1e-6 and the solver's own step control
up to 0.2 ns. In a probe of five table points of vc_maj3_x1 at the slow corner, run while this
release was made and not kept in the project, that moved no delay by more than 1.2 ps and no slew
by more than 3.6 ps from steps of at most 50 ps. An output that has not settled within 2 % of its
rail before the next edge doubles the window, at most three times, and a cell that still has not
settled stops the run with its state. The characteriser prints the transients done
and to do for each cell and corner.

### 6.2 Input edge

The release notes of sg13g2_stdcell say at Rev0.1.0 that the kit's cells were characterised with
a buf_1 driver on every input pin. Rev0.1.3 and Rev0.1.4 characterised them again and name no
driver. The characteriser therefore drives its inputs with the output edge of sg13g2_buf_1, and
the reference run of section 6.4 chose between that edge and a straight ramp by measurement.

src/vela_carry/models/buffer_edge.py measures the edge on the netlist that `signoff extract`
writes for sg13g2_buf_1. Its input is a straight ramp of the nominal slew, and a capacitor on its
output, found by a bounded search, sets the output's 20 to 80 % time to each index slew, since a
slower input ramp leaves buf_1's output below about 80 ps. Each edge is cut where it leaves and
where it reaches a band of 0.005 of the swing at its rails, and its time is counted in units of
its own 20 to 80 % time. The stored edge is the rising output at the typical corner and the
nominal slew, reduced to ten PWL points by adding at each step the sample farthest from the line
so far. It lies within 0.0050 of the swing of the measured edge. tests/test_buffer_edge.py runs
buf_1 again and holds the stored file within 0.006, the stated error and 0.001 for the load
search. signoff/input_edge.toml holds the points as the [models] waveform of `signoff`, and both
sign-off configurations include it, so the arcs check simulates the tables with the edge they
were made with.

`signoff` takes one shape for both edges and every corner. Table 9 gives how far, in share of
the swing, each measured edge lies from the stored one when the two are aligned at 50 %. The
figures are those of build/reports/edge.txt from the `make edge` run of this release, 276
transients in 19 s on two workers.

| Corner | Output edge | At 0.0966 ns | Largest from 0.174 to 2.5074 ns |
|---|---|---|---|
| typ_1p20V_25C | rise | 0.0057 | 0.0251 |
| typ_1p20V_25C | fall | 0.0313 | 0.0231 |
| slow_1p08V_125C | rise | 0.0075 | 0.0195 |
| slow_1p08V_125C | fall | 0.0379 | 0.0277 |
| fast_1p32V_m40C | rise | 0.0082 | 0.0292 |
| fast_1p32V_m40C | fall | 0.0221 | 0.0139, 2.5074 ns not reached |

The corners differ less than the two edges. At the nominal slew the rising edges of all three
corners lie within 0.0082 of the stored edge, and the falling edges, which are shorter (2.5 to 2.8
units against 2.8 to 3.0), lie 0.022 to 0.038 from it. Under a heavy capacitor the shape follows
the load more than the cell. The fastest index slew, 0.0186 ns, asks buf_1 for an edge five times
faster than its input and gives a shape 0.077 to 0.098 from the stored one, and at the slow
corner buf_1 does not reach it even with 0.1 fF. The capacitor exceeds buf_1's max_capacitance of
0.3 pF from 1.263 ns up at the typical corner, at 2.5074 ns at the slow corner, and from 1.263 ns
up at the fast corner, where the falling edge needs 0.31 pF at 0.6408 ns already.

The edge is held once against a second simulation. tests/test_buffer_edge.py drives
sg13g2_inv_1 at the typical corner from a real extracted buf_1, whose output node carries the
capacitor that gives 0.6408 ns at the inverter's input, with 0.3 pF on Y, and compares the
inverter with the characteriser's entries at (0.6408 ns, 0.3 pF) in the reference Liberty of
section 6.4. Table 10 gives what it measured while this release was made.

| buf_1 output | Table | ngspice, ns | Entry, ns | Off |
|---|---|---|---|---|
| rise | cell_fall | 1.0747 | 1.0717 | +0.29 % |
| rise | fall_transition | 0.9634 | 0.9596 | +0.40 % |
| fall | cell_rise | 1.1974 | 1.2285 | -2.53 % |
| fall | rise_transition | 1.2390 | 1.2555 | -1.32 % |

The falling input misses the 2 % bound. buf_1 falls faster than the mirror of its rising edge,
so the tables take that edge about 2.5 % slow. The miss stands as case:falling_input_edge in
signoff/pending, and the test fails if another figure misses or if this one meets the bound while
the row stands. The straight ramp's reference library of section 6.4 gives 0.9583 and 1.1154 ns at
the same point, 10.8 % and 6.9 % below the two delays behind buf_1.

### 6.3 Verilog

src/vela_carry/models/verilog.py reads the typical Liberty and writes verilog/CELL.v. Each output
is a continuous assignment of its Liberty function, and the specify block holds one path for each
timing group, under the group's sdf_cond text and with the polarity of its sense. The condition is
written as the sdf_cond, since a simulator that annotates SDF matches each COND against it as text.
The two delays of a path are its group's cell_rise and cell_fall entries at the nominal point, so
every Verilog delay comes from Liberty and lies inside its table. Each pin pair also has an ifnone
path at the largest of its entries, because two inputs that change together can leave no condition
true, and the output would then follow with no delay. tests/test_verilog.py reads both files apart
from the generator, holds each path to the entries that it names and simulates A and B of vc_ha_x1
falling together.

### 6.4 Second sources

`signoff`'s arcs check simulates the Liberty again, with benches and solver settings of its own
and the stored input edge, and stands as the second source of its delays, slews, pin
capacitance, leakage and energy. In the check stage of .ci/run on a fresh clone of commit 6ac5aef
its 681 items passed over the three corners, 288 delays, 288 slews, 33 pin capacitances, 42
leakage figures and 30 energies. The logic check drives the extracted cells
through their input vectors against the Verilog and the Liberty function, and the liberty check
holds each specify delay inside its tables. The output limits, which nothing simulates, are the
tables' last entries, and tests/test_characterise.py holds them there.

The characteriser itself is judged on two kit cells. `make` characterises sg13g2_inv_1 and
sg13g2_nand2_1 from the netlists that `signoff extract` writes for them, with the code, edge and
grid of the library, into build/reference, and `make check` runs signoff/kit_reference.toml, a
configuration of kind models whose reference check takes the median error of every delay and
slew against the kit's own tables. Table 11 gives the medians with the stored buf_1 edge, from the
check stage of the .ci/run named above, and with a straight ramp, from one run made while this
release was made by

    python -m vela_carry.models.characterise --waveform ramp --library kit_reference \
        --extracted build/kit/extracted --out build/reference_ramp \
        --corner typ_1p20V_25C --corner slow_1p08V_125C sg13g2_inv_1 sg13g2_nand2_1

and a copy of the configuration without signoff/input_edge.toml, which the project does not keep.

| Corner | Input edge | Cells | Entries | Median error | Limit |
|---|---|---|---|---|---|
| typ_1p20V_25C | buf_1 | inv_1, nand2_1 | 756 | 1.20 % | 10 % |
| slow_1p08V_125C | buf_1 | inv_1, nand2_1 | 756 | 1.41 % | 10 % |
| typ_1p20V_25C | straight ramp | inv_1, nand2_1 | 756 | 5.44 % | 10 % |
| slow_1p08V_125C | straight ramp | inv_1, nand2_1 | 756 | 4.24 % | 10 % |

The buf_1 edge is the closer at both corners, by a factor of 3.0 to 4.5, so the library keeps it.
Both runs pass the check's limit, which therefore does not decide between them on its own. The
check reads the kit's tables between their points at the two loads that the library adds. In
models/reference.CORNER.csv of the buf_1 run, the 588 entries at the kit's own loads have a median
error of 0.73 % at both corners. At the 168 entries of the added loads the kit's tables, read
between their points, lie below the characteriser's in 98 and 99 % of cases, by a median of
10.2 % and 9.4 %, as the library's own tables did on the kit's grid. Every arcs item of both
cells passes at both corners, the probes between grid points included.

The arcs check of kind cells compares each table with ngspice at one grid point and at sharp
bends, while OpenSTA reads almost every net of a block between the index points. The project
therefore simulates every arc of the four cells between the points, with the characteriser's own
bench, the stored edge and the same capacitor on every output, and holds the delay and transition
of both edges to 5 % or 2 ps of the table read as OpenSTA reads it
(src/vela_carry/models/between.py). tests/test_between.py runs the cases of
tests/cases/between_points.toml and fails unless a case that misses stands in signoff/pending
under its key. The five cases are the middle of the kit's first slew and load spans, the middle of
the library's, the middles of the two load spans that split the kit's first at the last slew, and
the slow corner's probe of design review K35. The test also holds the project's bilinear reading
to OpenSTA's report_dcalc on vc_fa_mirror_x1 from CI to S, and the probe's own figures at the
nominal grid point of vc_maj3_x1 to the table entries there. The arcs check simulates the tables
at grid points apart from the project's code. Table 12 gives the figure furthest off
in each case, from the check stage of .ci/run on a fresh clone of commit 6ac5aef, which wrote
them into build/reports/between_points.txt.

| Slew, ns | Load, pF | Corners | Figure furthest off | ngspice, ps | Table, ps | Off |
|---|---|---|---|---|---|---|
| 0.05 | 0.010 | all three | vc_ha_x1 A to CO, cell_fall, fast | 82.8 | 80.3 | -3.00 % |
| 0.0576 | 0.002 | all three | vc_ha_x1 A to CO, cell_fall, fast | 68.3 | 65.8 | -3.52 % |
| 2.5074 | 0.0055 | all three | vc_ha_x1 A to CO, rise_transition, typical | 115.9 | 114.0 | -1.57 % |
| 2.5074 | 0.0157 | all three | vc_fa_mirror_x1 CI to S, rise_transition, fast | 62.5 | 64.0 | +2.46 % |
| 1.885 | 0.0122 | slow | vc_fa_mirror_ts CI to CO, fall_transition | 134.0 | 130.6 | -2.53 % |

All 2,496 figures of the five cases hold.

`python -m vela_carry.models.between --spans` takes the middle of every span instead, along each
index and inside each square of the grid, 158 points at each corner. One such run on this
release's Liberty, made while the release was built and not kept, took about 35 minutes on five
workers beside other runs. It held all 91,008 figures within the bound, the nearest 0.92 ps inside
it, vc_ha_x1 A to CO cell_fall at the fast corner at 0.0576 ns and 0.002 pF, 3.52 % below ngspice.

### 6.5 Results against the kit

Table 13 gives each cell at the typical corner, at the nominal slew of 96.6 ps and a load of four
sg13g2_inv_1 inputs (11.47 fF), beside its kit equivalent of Table 2. `make` prints it through
src/vela_carry/models/compare.py, and the figures are those that it printed in the build stage of
.ci/run on a fresh clone of commit 6ac5aef. OpenSTA times the worst arc to each output, on a netlist
of one instance for the cell and on the Yosys mapping for the kit equivalent. The cell's energy
is the largest rise plus fall internal energy of one input edge pair, summed over its outputs.
The kit equivalent's energy is the sum along the stages of its slowest path, so the mapped cells
off that path are left out and the figure is low. Leakage is the mean over input states, summed
over the mapped cells for the kit.

| Cell | Output | Delay, ps | Kit, ps | Energy, fJ | Kit, fJ | Leakage, pW | Kit, pW |
|---|---|---|---|---|---|---|---|
| vc_maj3_x1 | X | 175.6 | 216.0 | 16.75 | 15.35 | 187.7 | 289.1 |
| vc_ha_x1 | S | 206.8 | 170.9 | 35.16 | 15.21 | 278.0 | 322.4 |
| | CO | 167.8 | 134.3 | | | | |
| vc_fa_mirror_x1 | S | 274.3 | 326.5 | 37.05 | 29.37 | 416.9 | 665.5 |
| | CO | 214.3 | 310.7 | | | | |
| vc_fa_mirror_ts | S | 226.1 | 326.5 | 94.27 | 29.37 | 1250.7 | 665.5 |
| | CO | 169.1 | 310.7 | | | | |

The mirror adder and the majority cell are faster than their kit equivalents on every output and
leak about two thirds as much. vc_ha_x1 is slower than the kit's and2 and xor2 on both outputs,
since an inverter drives each of them and S settles three stages after its inputs (section 2.6).
Its energy covers every gate that an input edge moves, where the kit's figure takes only the xor2
of the slowest path. vc_fa_mirror_ts is 18 % faster to S than vc_fa_mirror_x1 at this light load,
for 2.5 times the energy and 3.0 times the leakage. The load lies in the kit's first load span,
where the kit's own tables of sg13g2_inv_1 and sg13g2_nand2_1 fall below the characteriser's at
both added loads (section 6.4), so the kit's delays here may be short as well.

### 6.6 Run time

Table 14 compares the characterisation with the plan's budget, which counted 11,800 transients at
0.15 s each, 5 minutes on eight cores, and gives the other stages of CI. The count here is lower,
since one transient gives both edges and a state that moves no output gets one transient rather
than 63, and each costs more, mostly in vc_fa_mirror_ts, whose 84 devices take about three times
as long as the 28 of vc_fa_mirror_x1. Each input edge has ten PWL corners where the ramp had two.
The figures of this release are those that the build and check stages of .ci/run printed on a
fresh clone of commit 6ac5aef on this eight-core machine, with nothing else running. Those of
commit 7ee2720, the last on the kit's seven loads, come from the same stages on a fresh clone of
it, as the README of that release gives them. A run on this machine varies by about a sixth. The
worker time is the wall time times eight workers over the transients. The plan counts the two
flows in parallel with Monte Carlo, which is not written yet, so here they run one after the
other.

| Item | Plan | Commit 7ee2720 | This release |
|---|---|---|---|
| transients, four cells at three corners | 11,800 | 5,124 | 6,552 |
| worker time a transient | 0.15 s | 0.61 s | 0.59 s |
| whole characterisation on eight cores | 5 min | 392 s | 487 s |
| reference Liberty, two kit cells at two corners | | 210 transients, 3 s | 406 transients, 3 s and 3 s |
| `make path`, the path bench of section 9.5 | | 22 s | 19 s |
| ORFS, mult8 | 4 min for both | 116 s | 92 s |
| ORFS, the reference block | | 246 s | 191 s |
| `signoff run signoff/vela_carry.toml` | 20 min for the cells and the block | 122 s | 101 s |
| `signoff run signoff/mult8.toml` | | 40 s | 30 s |
| the same with `-D block=mult8-kit` | | 39 s | 34 s |
| `signoff run signoff/kit_reference.toml` | | 3 s | 3 s |
| `make edge`, run on demand | | not run | not run |
| dense routing test, seven phases on seven workers | | 144 s | 110 s |
| its planted case, seven phases | | 322 s | 271 s |
| probe between the index points, tests/test_between.py | | | 30 s |
| tests | | 583 s, 720 tests | 510 s, 758 tests |
| build stage of .ci/run | | 862 s | 864 s |
| check stage of .ci/run, tests and the sign-off runs | | 787 s | 678 s |
| whole .ci/run | 30 min | 27.5 min | 25.7 min |

Scaled by the plan's count of part 2 transients against part 1's, 33,000 against 11,800, the
characterisation of part 2 would take about 23 minutes on eight cores at these costs.

## 7 Yield screens

### 7.1 Benches

The locked specification holds each cell to a yield of 0.99 at the slow corner, screened by a row
of 20 mismatch samples on the bench yield_CELL. benches/yield_CELL.sp is that bench, written by
`python -m vela_carry.studies.yield_bench CELL` from the template
src/vela_carry/templates/yield.sp.j2. `signoff` runs it on the extracted cell at slow_1p08V_125C
with its own seeds and the kit's mismatch sections, and the row takes the mean of the 20 values of
`correct`. Table 15 gives what the deck holds.

| Part | Held as |
|---|---|
| input sequence | a walk from 000 that makes each of the 56 ordered changes between the eight vectors once, 57 vectors in all (the 12 changes of four vectors and 13 vectors for vc_ha_x1) |
| inputs | a ramp of 0.161 ns, the nominal 0.0966 ns between 20 and 80 %, through two sg13g2_inv_1 in series, as the SET bench drives |
| loads | the inputs of four sg13g2_inv_1 on each output |
| step | 2 ns a vector |
| check | every output within 10 % of VDD of its right rail at the end of every step |
| figure | `correct = 1` when every check holds, else `correct = 0` |

src/vela_carry/studies/sequence.py finds the walk as an Euler circuit of the complete directed
graph on the vectors, by Hierholzer's method with each vertex's successors taken in ascending
order, and refuses any walk that misses an ordered change or makes one twice. Counting order from
000 to 111 is refused by the same check. `signoff` supplies the sg13g2_inv_1 of the drivers and
loads from its own extraction of the kit cell. The loads are gates rather than a capacitor, so they
follow whatever corner the deck is run at.

The step has a margin of two. tests/test_yield_bench.py runs each cell's deck at the slow corner,
without mismatch and with 1 ns steps, and every cell comes out correct. In `signoff sim` runs of
the four decks at that corner without mismatch, made when the step was chosen and again by one
fresh review, the slowest output (S of vc_fa_mirror_ts, from 001 to 110) came within the 10 %
band 0.74 ns after its input ramp started. A stand-in cell whose outputs settle through an RC
shows where the step ends. Settling 1.75 ns after the inputs cross passes, and 1.85 ns fails.

Each output is sampled once, at the end of its step, so a hazard inside a step is not judged.
The outputs of mult8 are registered, and a hazard there matters only as a delay, which the
Liberty carries. That review saw S of vc_fa_mirror_ts dip to 0.55 VDD and recover after 000 to
110 at the slow corner.

The plan asks for this bench to be written apart from the project's Python, since it is the
second source of the Monte Carlo yield. This release generates it instead, as the request for the
bench asked, from the walk and from the cell functions of the characteriser, which the Monte Carlo
bench will share. tests/test_yield_decks.py restores the independence of the committed decks. It
reads each deck with a parser of its own, rebuilds the walk from the ramps and checks every step
against a truth table written out in the test.

### 7.2 Results

All four central cells pass their rows at 20 of 20 samples. Table 16 gives the rows as the check
stage of .ci/run on a fresh clone of commit a3cab99 wrote them in report.json.

| Row | Changes | Samples correct | Mean | Limit |
|---|---|---|---|---|
| yield_vc_maj3_x1 | 56 | 20 of 20 | 1 | at least 0.99 |
| yield_vc_fa_mirror_x1 | 56 | 20 of 20 | 1 | at least 0.99 |
| yield_vc_fa_mirror_ts | 56 | 20 of 20 | 1 | at least 0.99 |
| yield_vc_ha_x1 | 12 | 20 of 20 | 1 | at least 0.99 |

`signoff` runs the four rows, 80 runs in all, in its spec check. In that .ci/run the spec check
took 80 s, beside the other checks of the same `signoff run` on eight cores, and the whole check
stage took 163 s. Twenty of 20 shows no more than about 86 % yield at 95 %
confidence, so these rows screen, and the 99 % figure waits for the 500-sample run of
`make mc-full` (pending row study:yield_500).

### 7.3 Second source

The bench was run on two wrong circuits, both copies of the extracted vc_fa_mirror_x1 written by
tests/cases/wrong_circuits.py. In the first, the nets S and CO trade names inside the cell. In
the second, the A transistor of the series A-B pull-down of carry_n has both terminals on VSS, so
carry_n floats at vector 110. tests/cases/yield_counting_vc_fa_mirror_x1.sp is the same deck driven
in counting order. Each was run at the slow corner without mismatch by

    signoff sim tests/cases/yield_wrong_circuits.toml BENCH --corner slow_1p08V_125C --samples 0 --schematic -D fault=FAULT

and the cell as drawn by the same command without --schematic, which simulates the extraction of
the layout. Table 17 gives what the decks printed.

| Circuit | Walk of 56 changes | Counting order |
|---|---|---|
| S and CO swapped | correct = 0, first wrong after 000 to 001 | correct = 0, first wrong after 000 to 001 |
| series A-B pull-down open | correct = 0, first wrong after 000 to 110 | correct = 1 |
| the cell as drawn | correct = 1 | correct = 1 |

The fresh review of section 7.1 also ran the walk deck with the row's 20 mismatch samples. Every sample printed
correct = 0 for both wrong circuits and correct = 1 for the cell as drawn.

The open pull-down is the case that the walk is for. From 000 the carry node is high, and at 110
nothing pulls it down, so CO stays at 0 V and S rises to VDD. Counting order reaches 110 only from
101, where the node is already low, and it stays low through the 2 ns step at 125 C.
tests/test_yield_bench.py runs the same decks in ngspice through the project's own runner, with
the kit's schematic sg13g2_inv_1 in place of `signoff`'s extracted one, and holds the first two
rows and the counting-order result of the open pull-down.

## 8 Dense routing test

Two abutted cells can leave Metal1 closer than M1.b (0.18 um) once the router drops a Via1 on a
pin near the cell side, and detailed_route may never clear it. This test routes the central cells
against each other and against the kit cells of mult8 at every phase of the Metal2 grid, as mult8
will place them, and keeps the pin clearance of section 2.8 in force.

### 8.1 Block

`python -m vela_carry.block.dense` writes the block's netlist block/dense/dense_block.v and its
row order block/dense/rows.toml from the committed LEFs and the platform's sg13g2_stdcell.lef,
with seed 8. ORFS may mirror a cell about its Y axis in detailed placement, so each central cell
takes two states, upright and mirrored. An Eulerian circuit over the eight states abuts each of
the 64 ordered state pairs once. After every eighth cell of the circuit a kit cell of mult8,
sg13g2_and2_1 or sg13g2_dfrbpq_1, goes in and the central cell is repeated, so each kit cell has
central cells on both sides. Two cuts at central cells, each cell ending one row and starting the
other, turn the cycle into two rows of equal length, 82 cells in all, row 0 upright (N) and row 1
flipped (FS). Each input takes the least loaded output within 6 um of its cell, with
combinational arcs only from left to right, and flops take clk and rst_n. The inputs left open at
the row ends and the outputs that drive nothing leave the block as ports. The netlist depends on
the cell widths, so the generator is run again after `make views` changes one, and
tests/test_dense_route.py fails on a stale block.

### 8.2 Route

`python -m vela_carry.block.route` reads every cell's width and pins from the LEFs when it runs.
The longer row is filled to 99 %, both rows stand at 98.99 % in this release, and a row under
98 % stops the run. The core origin sits at x = 4.80 + 0.48 k um for k = 0 to 6, so the cell
origins meet the 0.42 um Metal2 tracks of make_tracks.tcl at all seven offsets, 0 to 0.36 um.
Each port stands on the Metal2 track of the die edge nearest its cell. Each phase runs one
openroad with one thread in its own folder build/dense/phase_K, all seven at once.
block/dense/route.tcl reads the kit's LEFs before the library's, sources the platform's
make_tracks.tcl and fastroute.tcl (Metal2 to Metal5), and runs global_route and detailed_route
with 64 iterations, the flow's own count. Pin access runs once, inside detailed_route.

A phase is clean only when openroad ends with status 0 and its log reaches the script's last
line, pin access takes every pin of the netlist (363) and finds a point for each, with no warning
or error about access, the last violation count before detailed routing completes is 0, and
drc.rpt lists as many violations as that count. A missing tool, log or report, a crash, or a line
of counts that does not parse fails the phase. `--cell-lef CELL=LEF` routes one central cell from
another LEF.

    make dense
    python -m vela_carry.block.route --lef-dir build/lef --out build/dense
    build/venv/bin/python -m pytest tests/test_dense_route.py

### 8.3 Results

Table 18 gives the violations at each phase for the cells of commit 10065ad, before the redraw of
section 2.8, for the redrawn cells, and for the planted case of section 8.4. The first column
comes from the run of commit b130920, on the block that the generator made from the cells of
that time, with pin access run once more before global routing. The other two come from
`python -m vela_carry.block.route` on this release's block and LEFs, run while this release was
made, seven workers at a time. Pin access found a point for every pin in every run.

| Phase | Core x, um | Offset, um | Cells of 10065ad | Redrawn cells | Planted S wall |
|---|---|---|---|---|---|
| 0 | 4.80 | 0.18 | 1 | 0 | 1 |
| 1 | 5.28 | 0.24 | 1 | 0 | 0 |
| 2 | 5.76 | 0.30 | 1 | 0 | 2 |
| 3 | 6.24 | 0.36 | 2 | 0 | 0 |
| 4 | 6.72 | 0 | 0 | 0 | 0 |
| 5 | 7.20 | 0.06 | 3 | 0 | 0 |
| 6 | 7.68 | 0.12 | 1 | 0 | 0 |

Every violation is Metal Spacing on Metal1 at an abutment of vc_fa_mirror_x1 with a cell whose
metal comes near its side. On the cells of 10065ad the route held a Via1_YY, whose Metal1 pad is
as wide as the 0.21 um wall, midway between two Metal2 tracks and 0.085 um off the wall's centre
towards the side. The pad left 0.175 um to the wall of a neighbouring full adder and 0.17 um to
the X pin of sg13g2_and2_1. The faults fell where S met CO, S met S and CO met CO, the last two
at a mirrored cell beside an upright one, which a ripple chain does not hold. On the redrawn cells
every phase routes clean. With the planted S wall, phase 0 fails where S meets S between two
full adders, and phase 2 there and where S meets the X pin of sg13g2_and2_1.

A clean phase took 140 to 153 s on seven workers, 153 s for all seven. The planted case took
420 s, since a phase left with violations runs all 64 iterations. On the cells of 10065ad, with
pin access run twice and four runs at a time, the seven phases took 1060 s.

### 8.4 Planted case

tests/faults/fa_sum_wall_at_edge.patch restores the S wall of vc_fa_mirror_x1 as it was drawn
before section 2.8. It puts the strips back where the 18-site cell had them, in the 19-site frame,
and draws S as one 0.21 um landing flush with its contacts, 0.13 um from the cell's left side. The
test copies src, layout, spec, xschem, cdl, signoff, the Makefile and pyproject.toml, applies the
patch with `patch -p1`, builds the cell's GDS, CDL and LEF with the copy's own modules, and routes
every phase with that LEF, which must leave a violation.

## 9 mult8

mult8 is the 8x8 unsigned array multiplier that the library is drawn for. Its partial products
come from sg13g2_and2_1, its adders from this library, and its 16 product bits are registered in
sg13g2_dfrbpq_1 with the asynchronous low reset rst_n. It is placed and routed by ORFS on the
ihp-sg13g2 platform and signed off whole by `signoff run signoff/mult8.toml`, and the routed check
of the cells judges this block.

### 9.1 Array

The placement map block/mult8/map.toml names the adder cell of each position, and
`python -m vela_carry.block.mult8` writes block/mult8/mult8.v from it through the template
src/vela_carry/templates/mult8.v.j2. Table 19 gives the rows of this release.

| Row | Positions | Cell | Inputs of position k |
|---|---|---|---|
| first | 7 | vc_ha_x1 | partial products a[k+1]&b[0] and a[k]&b[1] |
| carry-save 1 to 6 | 7 each | vc_fa_mirror_x1 | a[k]&b[r+1], the sum of position k+1 above and the carry of position k above |
| final, position 0 | 1 | vc_ha_x1 | sum of position 1 and carry of position 0 of the last carry-save row |
| final, positions 1 to 6 | 6 | vc_fa_mirror_ts | as position 0, with the carry of position k-1 of the final row |
| carry | 1 | vc_maj3_x1 | the three inputs of final position 6 |

Product bit 0 is a[0]&b[0], bits 1 to 7 are the sums of position 0 of the first and carry-save
rows, bits 8 to 14 the sums of the final row, and bit 15 the output of the carry cell. The carry
output of final position 6 is left open, since the carry cell makes the same bit. The final row
takes vc_fa_mirror_ts because its sums go straight to the flip-flops, with no logic left to mask
a transient.

The generator refuses a map whose positions hold a cell of the wrong kind, a cell that is not of
this library, a row of the wrong length or an unknown key, and it fails with the cell's name when
a row cell of signoff/vela_carry.toml is placed nowhere. A part 2 cell therefore takes positions
of its own and cannot empty the block of vc_fa_mirror_x1. [[rebuilt]] in signoff/mult8.toml holds
the committed RTL equal to a fresh run, and tests/test_mult8.py evaluates the generator's instance
list for all 65,536 operand pairs and compares the adder instances of the routed netlist with the
map, cell by cell.

### 9.2 Ports

Table 20 gives the ports of mult8.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | clock, 8 ns period |
| rst_n | input | 1 | asynchronous reset, active low, clears p |
| a | input | 8 | multiplicand |
| b | input | 8 | multiplier |
| p | output | 16 | a * b, registered on the rising edge of clk |

Every port has the locked budget of signoff/mult8.limits.toml in block/mult8/mult8.sdc, inputs
0.1 to 1.0 ns and outputs 0 to 1.0 ns from the mean clock arrival, an sg13g2_buf_4 driver, a
10 fF load, 5 % derates early and late, a fan-out limit of 8 and clock uncertainty of 0.05 ns for
hold and 0.2 ns for setup.

### 9.3 Bench

block/mult8/mult8_tb.sv holds the reset over two edges and checks that p is zero, then applies
every one of the 65,536 operand pairs and checks each registered product one edge later against
a * b. It ends by pulling the reset low between two edges, from the products 255 * 255 and
2 * 255, which together set all 16 bits, and checks that p clears at once and stays clear over an
edge. A watchdog stops the run past 65,600 cycles. The [sim] models of the adders are the cells'
Verilog of section 6.3. An earlier bench checked the reset from 255 * 255 alone, and signoff's
mutants check found that a reset lost at bit 7 survived it.

### 9.4 Flow

block/mult8/config.mk runs the ORFS of $FLOW_HOME with its work folder in build/mult8, started by
`make mult8`, which the plain `make` runs too. It adds the library's views and the hook that keeps
the adders to block/mult8/settings.mk, which the reference block of section 9.6 shares. The flow
reads the committed LEF and Liberty, which [[rebuilt]] holds equal to the built ones, and the
built GDS. Table 21 gives the settings that the block needs beyond the platform's.

| Need | Setting |
|---|---|
| the library's views | ADDITIONAL_LEFS, ADDITIONAL_GDS, and ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS, since the platform ignores ADDITIONAL_LIBS |
| adders kept as mapped | PRE_FLOORPLAN_TCL = keep_adders.tcl, which connects the supplies and then sets dont_touch on the 57 adder instances |
| repair at both corners | CORNERS = slow fast, HOLD_SLACK_MARGIN = 0.05 |
| port budgets against the built tree | SKIP_CTS_REPAIR_TIMING = 1, POST_CTS_TCL = after_tree.tcl, which reads the SDC again with clock_tree_built set and repairs |
| clock tree within the fan-out limit | CTS_CLUSTER_SIZE = 8, CTS_BUF_DISTANCE = 100 |
| a core wide enough for the power grid | CORE_UTILIZATION = 45 and an aspect ratio of 1, which gives a core of 87.84 by 86.94 um |
| plain fill | FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 |

This ORFS has no POST_SYNTH_TCL hook. PRE_FLOORPLAN_TCL is sourced right after the synthesised
netlist is loaded, before floorplan.tcl's first repair_timing. The supplies are connected before
the flag is set, since the power grid skips the supply pins of a cell that is already dont_touch.
Each input port drives only sg13g2_and2_1, so the flow can buffer every port (RSZ-0085), and it
puts an sg13g2_buf_1 on each.

### 9.5 Path before layout

benches/mult8_path.sp, written by hand, simulates the longest array path at the slow corner on
the extracted cells in ngspice, and benches/mult8_path.tcl times the same path in OpenSTA on the
slow Liberty, with no wires and no derate. The path runs from b[1] rising through its port buffer
sg13g2_buf_1, u_pp_1_6, the first row's u_first_6 from B to S, five carry-save sums from B to S,
u_save6_0 from B to CO, u_final_0 from B to CO, the carries of u_final_1 to u_final_5, and CI to
S of u_final_6, to the D pin of u_p_14. Each side input is held at the level whose arc OpenSTA takes, each path net
drives the pins that it drives in mult8, and outputs off the path carry their Liberty pin
capacitance. `python -m vela_carry.studies.mult8_path` (`make path`, part of `make`) runs both
and writes build/reports/mult8_path.txt. It stops when OpenSTA's longest path is no longer the
deck's, or when a stage of the deck sits on another node or a side input at another level than
the script holds. A difference beyond 10 % stands in signoff/pending as block:schematic_path, and
tests/test_mult8_path.py fails when the difference and the row disagree. Table 22 gives the result
of `make path` in the build stage of .ci/run on a fresh clone of commit 6ac5aef.

| Source | Delay, port to D |
|---|---|
| ngspice on the extracted cells | 4.481 ns |
| OpenSTA on the Liberty | 4.741 ns |
| difference, OpenSTA against ngspice | +5.80 % |

A run of a copy of the deck with a measurement at every stage, made while this release was built
and not kept, found OpenSTA slower than ngspice at every stage, by 16.9 % in sg13g2_buf_1, 5.2 % in
sg13g2_and2_1, 2.3 to 5.6 % in the first row and the carry-save sums, 6.1 to 8.9 % in the carries
of u_save6_0 and the final row, and 4.0 % in the last sum. Both sources leave the
path well inside the 8 ns period, and the routed block keeps 1.423 ns of setup slack at the slow
corner with its wires, the 5 % derate, the 1.0 ns input budget and the 0.2 ns of uncertainty
(Table 23).

### 9.6 Results

block/mult8-kit holds the reference block, `p <= a * b` behind the same reset, which the flow's
Yosys and ABC map onto sg13g2_stdcell alone. It runs with the same settings and SDC in
build/mult8-kit and through the same sign-off with `-D block=mult8-kit`. Table 23 gives the
figures of the two whole sign-off runs in the check stage of .ci/run on a fresh clone of commit
6ac5aef.

| Figure | mult8 | Reference | mult8 against the reference |
|---|---|---|---|
| cells after synthesis, buffers and ties aside | 137 | 448 | |
| placed cells, fill aside | 177 | 512 | |
| cell area | 3,846.5 um^2 | 5,706.3 um^2 | 32.6 % less |
| core area | 7,636.8 um^2 | 12,259.9 um^2 | 37.7 % less |
| utilisation of the core | 50.4 % | 46.5 % | |
| signal wire length | 4,252 um | 10,044 um | 57.7 % less |
| signal vias | 1,101 | 3,025 | |
| worst setup slack at slow_1p08V_125C | 1.423 ns | 2.479 ns | 1.056 ns less |
| worst setup slack at typ_1p20V_25C | 3.464 ns | 4.118 ns | 0.654 ns less |
| worst setup slack at fast_1p32V_m40C | 4.652 ns | 5.064 ns | 0.412 ns less |
| worst hold slack, over the corners | 0.105 ns | 0.105 ns | |
| power over the bench's workload, typical corner | 0.2632 mW | 0.2842 mW | 7.4 % less |
| of which leakage | 49 nW | 74 nW | 34 % less |
| energy over the workload of 524.4 us | 138.0 nJ | 149.0 nJ | 7.4 % less |

mult8 takes a third less cell area than the kit's own mapping, 58 % less wire and 7.4 % less power
over the bench. The reference is faster, with 1.1 ns more setup slack at the slow corner, and its
longest path was not traced here. mult8 passes every check of the whole
sign-off run. The reference passes all but size, since the kit's own mapping takes more cells than
the 300 that mult8's plan allows, and that item stands in signoff/pending. The figures are recorded
in runs/signoff.csv, which the record check holds each run to within 2 %.

## 10 Sign-off and open items

signoff/vela_carry.toml includes the locked limits signoff/vela_carry.limits.toml and the input
edge signoff/input_edge.toml, lists the cells and their views, names the committed views that
`signoff` rebuilds, and points its routed check at mult8. signoff/mult8.toml includes the locked
signoff/mult8.limits.toml, names designs/mult8.json and the flow's files, adds the library's
Liberty to each corner, lists the kit's and the library's LEF, GDS and CDL in [platform], and
takes the cells' Verilog as [sim] models. With `-D block=mult8-kit` it judges the reference block
from designs/mult8-kit.json. signoff/kit_reference.toml, of kind models, judges the characteriser on two
kit cells (section 6.4). signoff/pending holds a row, with its reason, for every figure not met
and every cell, row, fault and study of the specification not built yet. Rows under vela_carry
kit_reference and mult8-kit are judged by `signoff`, and the others are the project's own. A row whose reason starts with 'tool:' marks a fault of `signoff` itself and
names the project's check that stands in. No release is cut while the list holds a row.

Each fault that the specification names is planted by a patch in tests/faults, applied by
`signoff` to a copy of the project. The specified cut of an inner node in the carry stage of
vc_fa_mirror_x1 is planted in the shared carry stage, where it opens `pmos_shared`, and lvs
catches it on vc_fa_mirror_x1. A second cut opens `nmos_shared` of the same stage, and lvs
catches it on vc_maj3_x1. The specified vc_ha_x1 with S and CO swapped trades the two output
labels in its schematic and its layout together, so lvs still passes, and logic catches it against
the committed Verilog and Liberty. The faults of the soft-error study wait for the parts they
test. `signoff` does not route, so tests/test_dense_route.py applies the planted S wall of
section 8.4 itself.

.ci/run installs what it uses, runs `make` and `make check` with an empty HOME, prints the time of
each stage and then signoff/pending, and fails when a flow or a test fails or any of the four
sign-off runs ends in FAIL or ERROR.

## 11 Packages

Every Python package that the plan names is served by PyPI and installed by `make` into
build/venv: klayout, numpy, pytest, matplotlib and jinja2.
The project is released under the Apache License 2.0 in LICENSE, the licence of the IHP SG13G2
kit that the cells are drawn for.
