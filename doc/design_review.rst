.. ============================================================================
.. design_review.rst    Findings on the plan and where each is covered
.. ============================================================================

Design review
=============

1 Findings
----------

The first nine findings come from the review of the plan before any design work. S1 to S3 are the
cases of the second review of the plan, which read the plan and the specification and simulated
nothing; read again here, each holds for the plan as written. K1 to K3 were found while this
release read the kit, ran `signoff` and mapped the kit equivalents, K4 to K8 while the full adders
and the half adder were drawn, and K9 to K11 by one fresh review of the two full adders, which also
measured K5 and K7. K12 to K15 were found while the cells were characterised, and K16 to K21 by one
fresh review of the characteriser, which also measured K16 and K17. K22 was found while the yield
benches were written, and K23 to K28 by one fresh review of them. C1 to C5 are the findings of the
review of the characterisation conventions in section 4 of the plan's design review, answered
here. K29 to K34 were found while the characteriser took the kit's conventions, and K35 and K36
by one fresh review of that change, which also ran the probes that they quote. K37 is the routing
probe's case of the pin access issue, and K38 to K40 were found while the cells were redrawn for
it. K41 comes from a mutation draw over the project's checks and from its repair. K42 and K43 were
found while mult8 was built, and K44 to K47 by one fresh review of the block, its reference and its
path bench, which also ran the probes that they quote. K48 comes from a probe of the Liberty between
its index points. A row whose part is not built names the
pending row that stands until it is.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A strike transient costs 0.55 to 0.73 s in a live ngspice process, so node maps and Monte
       Carlo alone overrun the 60-minute CI budget.
     - high
     - Full maps and the kit equivalents' studies are make targets; CI checks committed maps by
       netlist digest and recomputes each worst entry.
     - .ci/run prints each stage's time; pending row study:nodemaps
   * - R2
     - Six sum stages and seven carry stages at the slow corner need about 6.0 ns with derates, so
       a 6 ns period cannot close.
     - high
     - The locked period is 8 ns; the slow-corner path is simulated on the extracted cells first.
     - benches/mult8_path.sp against OpenSTA, tests/test_mult8_path.py; the timing check of
       ``signoff run signoff/mult8.toml``
   * - R3
     - tau_rise 100 ps with tau_fall 82 ps gives a current of the wrong sign, so every 101 strike
       reads robust.
     - medium
     - The loader rejects a nominal tau_rise at or above tau_fall, and pairs() drops such sweep
       pairs.
     - tests/test_spec.py, test_tau_rise_must_be_below_tau_fall (163 ps loads, 164 and 165 ps
       fail) and the sweep-pair tests
   * - R4
     - A 20-sample row held to 0.99 passes only at 20 of 20 and cannot resolve a 99 % yield.
     - medium
     - The 20-sample rows are a screen; 500 samples judge the yield.
     - pending row study:yield_500
   * - R5
     - The part 2 map by whole rows leaves no vc_fa_mirror_x1 in mult8.
     - medium
     - Part 2 cells are placed by position, and the map generator fails when a row cell is not
       placed.
     - tests/test_mult8.py, test_unplaced_row_cell_fails_with_its_name and
       test_final_netlist_holds_the_map_cell_by_cell
   * - R6
     - Monte Carlo looked up fast-corner nodes in maps that had none, and a wrong-output sample
       set the worst charge.
     - medium
     - Maps cover three corners; a wrong sample is listed and left out of the reduction.
     - pending rows study:nodemaps and study:monte_carlo
   * - R7
     - Without lvs_netlist xschem comments out the subcircuit header, so the CDL holds no
       subcircuit.
     - medium
     - The netlist stage sets lvs_netlist.
     - tests/test_cdl.py, test_r7_every_signoff_cell_has_a_clean_cdl and
       test_r7_commented_header_fails
   * - R8
     - ngspice keeps every plot, so eight workers would need about 32 GB.
     - medium
     - Each step destroys its plot once measured.
     - tests/test_ngspice.py, test_worker_memory_stays_flat (within 4 MB over 250 steps) and
       test_kept_plots_would_fail_the_bound (13.5 MB when the plots are kept)
   * - R9
     - repair_timing in floorplan.tcl can swap one full adder for another of equal function.
     - low
     - dont_touch after global_connect, and a footprint per cell.
     - tests/test_mult8.py, test_final_netlist_holds_the_map_cell_by_cell; the flow log's count of
       57 adders set dont_touch
   * - S1
     - A transmission-gate adder passing CI to CO makes a chain of six slower by about 21 RC
       against the 6 RC that Liberty adds, and shows the CO load on CI.
     - medium
     - Inputs of the pass-transistor adders drive only gates and outputs come from static
       stages (README section 2.2).
     - pending row case:pass_transistor_pins
   * - S2
     - A yield bench that counts 000 to 111 reaches 110 from 101 and misses a carry stage too weak
       to switch from 010.
     - medium
     - Correct means right after all 56 ordered changes (README section 2.3). The yield benches
       take that walk. An open series pull-down passes counting order and fails the walk after 000
       to 110 (README section 7.3).
     - tests/test_sequence.py; tests/test_yield_bench.py, test_wrong_circuit_fails_the_walk and
       test_counting_order_passes_the_open_pull_down; the four yield rows of ``signoff``; pending
       row case:yield_ordered_changes for the Monte Carlo bench
   * - S3
     - A 500-sample result stays on record after the cell changes, so a release could carry a 99 %
       yield of another circuit.
     - medium
     - Each result records digests of the extracted netlist and bench, and CI reopens the row
       when either differs (README section 2.3).
     - pending row case:yield_500_digest
   * - K1
     - The plan reads the rule values from sg13g2_tech_mod.json when it exists, but the deck
       merges both tables and the default table wins on a shared key.
     - low
     - kit.rules() merges as the deck does; today the tables agree on every shared key.
     - tests/test_kit.py, test_default_table_wins_over_tech_table
   * - K2
     - `signoff`'s lef check accepts a metal shape that its PIN covers only in part.
     - low
     - A 'tool:' row; the project's own test stands in.
     - tests/test_lef.py; pending row vela_carry:lef
   * - K3
     - The kit equivalent of a full adder depends on how its function is written. The sum
       A + B + CI maps to the plan's four cells of 50.80 um2, the same function as XORs and a
       sum of products to six cells of 48.95 um2, in Yosys 0.69 with the typical Liberty. The second
       figure comes from a one-off mapping made while writing the recipe, which the project does not
       keep.
     - low
     - The comparison keeps the sum form and says so in synth/kit_equivalent.v. The smaller
       mapping is the stricter bar once vc_fa_mirror_x1 is drawn, and its datasheet should
       quote both.
     - tests/test_kit_equivalent.py holds the sum form at 50.8 um2

   * - K4
     - The mirror full adder does not wire on Metal1 in one row. The sum stage's ``carry_n`` gate
       lies inside the spans of all three input bars, so no landing level is free for its
       contact.
     - medium
     - The sum strip is split after the ``carry_n`` device, whose poly turns into the break and
       takes a contact there. One Metal2 bar along the rail-side NMOS row brings ``carry_n`` to
       it, listed as OBS in the LEF.
     - ``signoff`` drc, lvs and lef on vc_fa_mirror_x1; tests/test_layout.py,
       test_break_width_by_hand; tests/test_lef.py, the Metal2 obstruction tests
   * - K5
     - A first drawing put the ``carry_n`` device of the sum branch next to the rail, so that its
       gate ended the sum strip. The fresh review's schematic probe (ngspice, ss, 1.08 V, 125 C,
       4 fF loads, 50 ps ramps, all 24 single-input changes, not kept in the project) found every
       sum arc 1.19 to 1.41 times slower than with ``carry_n`` next to ``sum_n``, A to S 425 ps
       against 350 ps, because the PMOS node between the two devices rested near 0.18 V.
     - medium
     - ``carry_n`` now sits next to ``sum_n`` in both full adders (K4 gives the layout). The same
       probe, run again on the extracted vc_fa_mirror_x1 of commit 10065ad, gave 341, 346 and 318 ps
       from A, B and CI to S, against 395, 397 and 369 ps for the first drawing.
     - the probe run named here; ``signoff`` arcs on the Liberty of both full adders
   * - K6
     - Three fingers a device in vc_fa_mirror_ts set every inner node beside its neighbours, and
       ``carry_n`` and ``sum_n`` cannot reach their inverters on Metal1.
     - medium
     - Both run on Metal2 bars over the NMOS with short Metal2 risers to their PMOS halves, all
       listed as OBS.
     - ``signoff`` lvs on vc_fa_mirror_ts (84 fingers against 28 devices) and drc; tests/test_lef.py
   * - K7
     - Metal2 inside the full adders takes vertical Metal2 tracks from the router. The fresh
       review's track probe, run again on the LEFs of commit 10065ad and not kept in the project, found
       that 12 or 13 of 21 tracks cannot cross vc_fa_mirror_x1 and 49 or 50 of 56 cannot cross
       vc_fa_mirror_ts, so routes over those cells must take Metal4, and mult8 may route worse
       than with Metal1-only cells.
     - medium
     - Pins stay on Metal1. The review also found that the B landing of vc_fa_mirror_ts sat
       0.055 um from a Metal2 riser, so no Via1 could reach B. The landing moved to B's first
       contact, and a test now holds every signal pin to at least one legal Via1.
     - tests/test_lef.py, test_every_signal_pin_takes_a_via and the via limit tests; for the
       routing itself, the routing check of ``signoff run signoff/mult8.toml`` and the routed check
       of ``signoff run signoff/vela_carry.toml``, both passed in the CI run of 7ee2720
   * - K8
     - In vc_ha_x1 the CO wire takes the middle level across the cell, so ``nand_out`` and
       ``nor_out`` cannot join their NMOS and PMOS drains on Metal1 and join them through their own
       gate poly. The drain current of each node's far half then flows through about a micrometre
       of poly and two contacts.
     - low
     - Gone with the redraw of K16, whose ``sum_n`` and ``nand_out`` join their NMOS and PMOS
       drains at Metal1 risers.
     - ``signoff`` lvs and pex on vc_ha_x1, and arcs on its Liberty
   * - K9
     - The output walls of the full adders, and X of vc_maj3_x1, were 0.21 um wide, so a Via1
       fitted at one x only. In the fresh review's track probe, run again on the LEFs of commit
       10065ad and not kept in the project, no Metal2 track met those x positions in any of the
       seven offsets a placement can give, where the kit's cells meet one in one to seven of
       them.
     - medium
     - Each wall now reaches from its contacts out to the pin clearance of K37, and each input
       landing runs on along the middle level. Every pin offers a position at one to seven
       phases, the walls of the full adders at two. A wall with a position at every phase would
       be 0.57 um wide, about a site for each output, and is not drawn.
     - ``make access`` and tests/test_pin_access.py; pending row case:output_track_access for
       the pins with fewer than seven phases
   * - K10
     - The series nodes of vc_fa_mirror_ts are contacted and joined on Metal1, where the x1 cell
       leaves them as uncontacted gaps, so they carry 4.5 to 6.8 times the x1 capacitance in the
       fresh review's extraction probe, run again on commit 10065ad and not kept in the project,
       not three times. The soft-error study would credit the sizing with charge that comes from
       the wiring.
     - medium
     - None in this layout; the study reports each node's capacitance beside its charge.
     - pending row case:ts_series_capacitance
   * - K11
     - A drawing of vc_fa_mirror_ts joined three nodes to their other contacts only through a
       diffusion region, as the fresh review found.
     - low
     - Each node now changes rows on Metal1, with a tie between the two contacts of the region
       where it does.
     - ``signoff`` drc and lvs on vc_fa_mirror_ts
   * - K12
     - ngspice reads a circuit line that it cannot parse, such as a resistor with one node, with
       only a warning and simulates the rest, so a garbled extracted netlist would be
       characterised as another circuit.
     - medium
     - A session fails on any complaint while it reads a circuit.
     - tests/test_ngspice.py, test_garbled_circuit_fails, and tests/test_characterise.py,
       test_garbled_netlist_fails_in_ngspice
   * - K13
     - One input edge of a full adder can move S and CO together. Its whole energy in the
       internal_power group of each output would be counted twice by a tool that adds the groups.
     - low
     - The characteriser shares the energy evenly between the outputs that the edge moved.
     - ``signoff`` arcs, whose energy items add the groups of both outputs
   * - K14
     - The Liberty reader stopped at a line continuation inside quoted text, which the kit's
       statetables use, so it could not read the kit's own Liberty.
     - low
     - Quoted text may run over lines, and comments keep their line breaks for messages.
     - tests/test_liberty.py, test_continuation_inside_quotes and test_kit_inverter_entry
   * - K15
     - A first Liberty took leakage from VDD alone. With every input high, the inputs feed gate
       leakage of up to 7.5 times that figure at the fast corner, in the arcs items of a whole
       ``signoff`` run on that Liberty while this release was made, and the check passed it all
       the same.
     - medium
     - Leakage counts every source, as the kit's Liberty does.
     - tests/test_characterise.py, test_one_point_of_the_majority_cell; the 'tool:' row
       vela_carry:arcs in signoff/pending
   * - K16
     - vc_ha_x1 took S from a NOR gate of ``nor_out`` and the output pin CO, so the load on CO
       set the delay to S, which no Liberty table can show. In the fresh review's probe at the
       typical corner, S fell 0.32 ns after A with CO at 23.4 fF and 1.50 ns after it with CO at
       0.3 pF.
     - high
     - vc_ha_x1 is redrawn so that an inverter drives each output and no output pin reaches a
       gate inside the cell (section 2.6 of the README).
     - tests/test_characterise.py, test_sum_of_the_half_adder_ignores_the_carry_load
   * - K17
     - Internal energy took off the whole CV^2 of a rising load, but a heavy load is still short
       of its rail when the window ends, so rise_power read low and, at the slow corner, below
       zero (-1.29 fJ where a settled run gave 3.46 fJ in the fresh review's probe).
     - medium
     - Each window takes off the charge that VDD put on the loads in it, C times VDD times the
       rise that each made from its start, up to VDD.
     - tests/test_characterise.py, test_internal_energy_takes_the_swing_of_a_load_short_of_its_rail
       and test_swing_counts_towards_the_new_rail; ``signoff`` arcs energy items
   * - K18
     - The Verilog held only conditional paths, so a change that left no condition true, such as
       A and B of vc_ha_x1 falling together, reached CO with no delay in Icarus.
     - medium
     - Each pin pair has an ifnone path at the largest of its entries.
     - tests/test_verilog.py, test_inputs_falling_together_keep_a_delay and
       test_each_pin_pair_has_a_default_at_its_largest_entries
   * - K19
     - The specify conditions were written as ``(~B & ~CI)`` while sdf_cond, which OpenSTA writes
       into each SDF COND, read ``B == 1'b0 && CI == 1'b0``. A simulator that matches COND to the
       specify condition as text would drop those delays. Not tried in such a simulator.
     - low
     - The specify condition is the sdf_cond text.
     - tests/test_verilog.py, test_conditions_are_the_sdf_conditions
   * - K20
     - The energy of an input change that moves no output was measured and dropped, where the kit
       writes it on the input pin.
     - low
     - Each such state gets an internal_power group on its input, over the slew grid.
     - tests/test_characterise.py, test_plan_gives_quiet_states_the_slews_alone and
       test_template_writes_a_readable_library; ``signoff`` arcs
   * - K21
     - No pin pair has an unconditional timing group, where the kit adds a non_unate one to its
       XOR arcs. A tool that looks only for a default arc finds none.
     - low
     - None. OpenSTA 3.1.0 reads all three libraries without a warning and times with the
       conditional groups, and the ifnone paths of K18 give the Verilog its defaults.
     - ``signoff`` liberty, whose OpenSTA and Yosys items pass
   * - K22
     - A copy of the full adder with S and CO swapped in its ``.subckt`` line, given to
       ``signoff sim`` as the cell's extracted netlist, still printed correct = 1. ``signoff``
       reads that netlist in the schematic's port order and so undid the swap.
     - low
     - The case trades the two nets inside the cell, which no port order undoes.
     - tests/test_yield_bench.py, test_wrong_circuit_fails_the_walk; README Table 17
   * - K23
     - The plan wants the yield bench written apart from the project's Python, as the second
       source of the Monte Carlo yield. The decks are generated from the walk and the cell
       functions that the Monte Carlo bench will share, so an error there would enter both.
     - medium
     - A test reads the committed decks with its own parser and checks each step against a truth
       table written out in the test (README section 7.1).
     - tests/test_yield_decks.py
   * - K24
     - The project's own runner connected a netlist by position, so a good cell whose port line
       lists S and CO the other way round printed correct = 0, where ``signoff`` reads by name.
     - low
     - The runner refuses a netlist whose ports do not meet the deck's nets in order.
     - tests/test_yield_bench.py, test_netlist_of_another_port_order_fails
   * - K25
     - The deck rule did not depend on the cell functions, the logic evaluator or the CDL reader,
       so a changed function would leave a stale deck that still equals the committed one.
     - low
     - The rule depends on every module that the generator reads.
     - Makefile rule of build/benches/yield_%.sp
   * - K26
     - A deck rendered from a walk short of one change was titled as driven in counting order.
     - low
     - Such a deck is titled as short of the ordered changes and names the first change it misses.
       Only walks that pass the check reach benches/.
     - tests/test_yield_bench.py, test_counting_deck_says_it_is_no_yield_bench
   * - K27
     - Nothing showed that an output settling just after the end of a step fails the deck.
     - low
     - A stand-in cell settles through an RC just inside and just past the step's end.
     - tests/test_yield_bench.py, test_output_settling_after_the_step_fails
   * - K28
     - Each output is sampled at the end of its step, so a hazard inside a step is not judged
       (S of vc_fa_mirror_ts dips to 0.55 VDD after 000 to 110 at the slow corner). The decks
       also claimed a margin for every cell from a test with a fixed list of four.
     - low
     - None for the hazard, since mult8 registers its outputs and the Liberty carries the delay.
       The deck and README say so. The margin test now takes the cells of the sign-off
       configuration.
     - README section 7.1; tests/test_yield_bench.py, test_cell_settles_in_half_a_step

   * - C1
     - The reference run on kit cells misses its median at one corner, and a miss of kind models
       cannot stand as a pending row, so every landing stops.
     - high
     - The medians stay far inside the limit with the buf_1 edge. A probe of the arcs check
       between grid points missed instead (K33) until the grid of K48, and a part left out and
       listed is the path that ``signoff help models`` gives for such a miss.
     - ``signoff run signoff/kit_reference.toml`` in ``make check``
   * - C2
     - A slow ramp into buf_1 cannot reach the larger index slews, so a second simulation made
       that way fails for the wrong reason or checks nothing.
     - medium
     - buf_1 takes the nominal ramp and a capacitor at the driven pin sets the index slew, at
       0.6408 ns and 0.3 pF, as the stored edge is made.
     - tests/test_buffer_edge.py, test_inverter_behind_buf_1_meets_its_entries
   * - C3
     - Every PWL corner is a solver breakpoint, so a long stored edge slows every transient.
     - medium
     - The stored edge has ten points. The cost a transient is measured in CI and the budget
       table of the README is redone from it.
     - README section 6.6; the characteriser's printed cost in the build stage of .ci/run
   * - C4
     - Capacitance ranges taken over side states at one point give an inverter a single value,
       where the kit's range spans its grid.
     - low
     - The capacitance is the mean over the states that move an output, and its ranges span every
       grid point of those states (K31), with the charge taken while the input edge lasts (K36).
     - tests/test_characterise.py, test_capacitance_takes_the_states_that_move_an_output and
       test_inverter_capacitance_spreads_over_the_grid
   * - C5
     - The plan credited the buf_1 driver to every revision of the kit's Liberty, where only
       Rev0.1.0's notes name it.
     - low
     - The README cites what each revision says, and the reference run was made with both edges.
     - README sections 6.2 and 6.4, with the medians of both runs
   * - K29
     - The characteriser drove its inputs with a straight ramp. Against the kit's tables the
       reference run gave medians of 4.37 % at the typical and 3.41 % at the slow corner with the
       ramp, and 0.73 % at both with the output edge of sg13g2_buf_1.
     - medium
     - Every input takes the stored buf_1 edge of signoff/input_edge.toml, which both sign-off
       configurations include, so the arcs check simulates the same edge.
     - tests/test_edge.py; tests/test_buffer_edge.py, test_stored_edge_holds_to_buf_1; ``signoff``
       reference on the kit cells and arcs on the library
   * - K30
     - The characteriser booked the energy from VDD on the edge where VDD supplied it, so an
       inverting arc had a fall_power near zero or below, -0.36 fJ and 3.94 fJ for the two
       input edges of sg13g2_inv_1 at the nominal point, against the kit's 1.75 and 1.71 fJ.
     - medium
     - Each edge takes the mean of the energy through the VDD and the VSS source, less the mean
       leakage of both and half of what the moved loads took, 1.87 and 1.72 fJ.
     - tests/test_characterise.py, test_inverter_shares_its_energy_between_both_edges,
       test_inverter_energy_against_a_hand_calculation and
       test_internal_energy_takes_the_mean_of_both_supplies; ``signoff`` arcs energy items
   * - K31
     - The capacitance took every side state, including states in which the pin moves no
       output and sees no Miller charge, so vc_maj3_x1 read 5.19 fF on A where the states that
       move X give 5.57 fF and the others 4.74 fF.
     - low
     - Capacitance and its ranges take only the states that move an output. The README gives the
       other states beside them.
     - tests/test_characterise.py, test_capacitance_takes_the_states_that_move_an_output and
       test_pin_that_moves_no_output_has_no_capacitance
   * - K32
     - The cell functions lived in the characteriser, and the yield bench reached into it for
       them, so a kit cell had no function to characterise.
     - low
     - One table in src/vela_carry/functions.py serves the project, and a kit cell's function
       comes from the kit's Liberty.
     - tests/test_logic.py, the truth-table tests; tests/test_characterise.py,
       test_kit_cells_take_function_and_size_from_the_kit and
       test_kit_cell_missing_from_the_kit_fails
   * - K33
     - With sg13g2_nand2_1 in the slow reference library, the arcs check's probe between grid
       points (A to Y with B high, 1.885 ns, 12.2 fF) gave 467.9 ps in ngspice where the table
       gives 411.1 ps, 12.1 % off, between the kit's index slews of 1.263 and 2.5074 ns. The
       straight ramp missed at the same probe by 12.8 %.
     - low
     - The point lies in the kit's first load span, which the grid of K48 splits. The cell is in
       the slow reference library, and every arcs item of it passes.
     - ``signoff run signoff/kit_reference.toml`` in ``make check``
   * - K34
     - One shape serves both edges in ``signoff``, but buf_1 falls faster than the mirror of its
       rising output. Behind a real buf_1, sg13g2_inv_1 at 0.6408 ns and 0.3 pF gave cell_rise
       2.53 % below the characteriser's entry, past the 2 % bound, and cell_fall 0.29 % above it.
     - low
     - None while ``signoff`` takes one waveform. The miss is listed, and the test fails if it
       goes or another figure misses while the row stands.
     - tests/test_buffer_edge.py, test_inverter_behind_buf_1_meets_its_entries and
       test_listed_miss_follows_its_pending_row; pending row case:falling_input_edge

   * - K35
     - The kit's slew index jumps from 1.263 to 2.5074 ns, and the slow corner's tables bend
       between them. The fresh review's probe at 1.885 ns and 12.2 fF, not kept in the project,
       found cell_rise of vc_ha_x1 A to CO 5.42 %, vc_maj3_x1 C to X 5.38 % and vc_fa_mirror_x1
       CI to CO 5.34 % below ngspice, past the 5 % that ``signoff`` allows. Its arcs check of kind
       cells probes grid points only, so nothing in CI sees it.
     - low
     - The point lies in the kit's first load span, which the grid of K48 splits.
     - tests/test_between.py, test_listed_cases_hold_their_bound_or_stand_in_pending
   * - K36
     - The input charge was taken over the whole window, so every grid point gave the same
       charge and the capacitance ranges stayed one value, sg13g2_inv_1 reading 3.09 to 3.10 fF
       where the kit gives 2.58 to 3.27 fF, and C4 stood in effect.
     - low
     - The charge is taken while the input edge lasts, as the Miller charge of a fast edge into
       a heavy load flows after it. sg13g2_inv_1 then reads 2.24 to 3.10 fF.
     - tests/test_characterise.py, test_inverter_capacitance_spreads_over_the_grid
   * - K37
     - The S wall of vc_fa_mirror_x1 stood 0.13 um from the cell side. OpenROAD put a Via1 on it
       at an on-track x off the wall's centre, and the 0.29 um pad overhung the wall by 0.125 um,
       leaving 0.135 um to the CO wall of an abutted full adder against the 0.18 um of M1.b.
       detailed_route never cleared it, so a block routed clean or not by where its cells fell
       on the Metal2 grid.
     - high
     - Every signal pin keeps its Metal1 0.22 um from both cell sides, the widest Via1 pad half
       of 0.145 um plus M1.b less the 0.105 um at which sg13g2_and2_1 draws its A pin, all read
       from the kit's files. vc_fa_mirror_x1 and vc_ha_x1 grew by one site each.
     - tests/test_dense_route.py at all seven phases, with the planted case
       tests/faults/fa_sum_wall_at_edge.patch; tests/test_pin_access.py
   * - K38
     - Walls widened past 0.30 um beside the risers broke M1.e, which asks 0.22 um where a line
       wider than 0.30 um runs more than 1 um beside another. ``signoff`` drc found it on three
       cells in the first redraw.
     - medium
     - A wall keeps within the M1.e width beside the risers and takes its full width only at the
       rail-side rows, where nothing runs along it for 1 um.
     - ``signoff`` drc and abutment on all four cells; tests/test_layout.py,
       test_wall_past_the_wide_metal_width_keeps_it_beside_the_risers
   * - K39
     - The kit's own cells do not keep that clearance. sg13g2_and2_1 draws A 0.105 um and X
       0.125 um from its sides and sg13g2_xor2_1 draws X 0.13 um from its side, so a router's pad
       on those pins can reach 0.04 um past the kit cell's side.
     - low
     - None in the kit. Every Metal1 shape of the four cells keeps 0.22 um from the sides, so
       such a pad stays 0.26 um from them.
     - ``make access`` reads the reach of the kit's LEF and of the library's; tests/test_dense_route.py
       abuts sg13g2_and2_1 on both sides of the cells
   * - K40
     - The A landing of vc_ha_x1 sits between the inner NMOS runs of both strips, and the B
       landing of vc_maj3_x1 between the A and C landings on the middle level, so each offers a
       Via1 position at one phase of seven.
     - low
     - None in this release; both stand with the walls in the pending row.
     - ``make access``; pending row case:output_track_access
   * - K41
     - The Via1 search of src/vela_carry/views/lef.py, by which tests/test_lef.py holds every
       signal pin to a legal via, shrank the pin and grew the other Metal2 by one unit less than
       each limit, so that a centre that just fits kept an area. Off the 5 nm grid the two units
       added up. The draw found a Metal2 obstruction 0.209 um from the via passed under Mn.b, and
       its repair found a pin 0.289 um long taking the 0.29 um Metal1 pad.
     - low
     - The search works in quarter units, where every limit falls on an even quarter, so the two
       margins leave an area only where a centre fits.
     - tests/test_lef.py, test_via_keeps_metal2_space and test_via_landing_limit, one unit past
       each limit
   * - K42
     - The ORFS of this machine has no POST_SYNTH_TCL hook, which the plan names for the
       dont_touch of the adders, so the flag would never be set.
     - medium
     - block/mult8/keep_adders.tcl runs as PRE_FLOORPLAN_TCL, which floorplan.tcl sources right
       after it loads the synthesised netlist and before its first repair_timing.
     - tests/test_mult8.py, test_final_netlist_holds_the_map_cell_by_cell
   * - K43
     - The bench checked the asynchronous reset from 255 * 255 alone, whose bit 7 is 0, so
       signoff's mutants check found that a reset lost at the flip-flop of bit 7 survived.
     - medium
     - The reset is also pulled from 2 * 255, and the two products set all 16 bits.
     - the mutants check of ``signoff run signoff/mult8.toml``
   * - K44
     - A gap past 10 % between the path bench and OpenSTA was printed as a miss, and no test tied
       it to signoff/pending.
     - medium
     - The test that runs the real deck fails unless a miss and the pending row
       block:schematic_path come together.
     - tests/test_mult8_path.py, test_real_deck_times_the_path
   * - K45
     - Nothing held the deck's side inputs or wiring to the STA script. The review flipped the
       six carry-save rows to A at 1 and CI at 0, and the bench printed 4.4644 ns within the limit.
     - low
     - The module reads the deck's instances and the script's held list, and stops on a side
       input at another level or a stage on another node.
     - tests/test_mult8_path.py, test_side_input_at_the_other_level_fails and
       test_stage_on_the_wrong_node_fails
   * - K46
     - The map generator took any adder of the function table, so a part 2 cell that
       signoff/vela_carry.toml does not list yet passed the map and failed only at link.
     - low
     - The generator refuses a cell that [library] cells does not list.
     - tests/test_mult8.py, test_cell_that_the_library_does_not_list_fails
   * - K47
     - ``make views`` did not copy the generated RTL, so only [[rebuilt]] would find a stale
       block/mult8/mult8.v.
     - low
     - ``make views`` copies it with the other views.
     - the rebuilt check of ``signoff run signoff/mult8.toml``
   * - K48
     - Delay bends between the kit's first two loads, 1 and 23.4 fF, so tables read there fell
       up to 9.8 % short of ngspice.
     - medium
     - Loads of 0.003 and 0.008 pF join the grid.
     - tests/test_between.py, test_listed_cases_hold_their_bound_or_stand_in_pending

2 Not covered yet
-----------------

Every row above whose part is not built stands in signoff/pending, and CI prints that list.
