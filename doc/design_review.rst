Design review
=============

Findings R1 to R10 come from the plan's review, which worked cases from its requirements before
any cell was drawn. Each finding gives the failing case, how severe it is, what the project does about it, and the test or
run that covers it. Where the part is not built yet, the column names the step of the plan's
order of work that adds it and the row of signoff/pending that holds it open.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - An ECRL output is not three-state. With A_N rising in the wait, N2 pulls Y from its
       residue (0.5 to 0.6 V) to 0 before VCLK rises, so a falling enable arc from VCLK has
       no crossing. A capacitance ramp to the supply with VCLK low turns P2 on into VCLK and
       reads about five times too high.
     - high
     - The timing model follows the output table: rising output from the rising clock, one
       falling event, pin capacitance small-signal or below the residue. Settled on
       ecrl_buf_1 first, in doc/timing_model.rst.
     - signoff liberty and arcs at typ and slow; the clock decks print the other output at
       the start of evaluate (0.000 of the peak over 1 to 40 fF); ``test_output_capacitance_by_charge``
       in tests/test_char_second.py
   * - R2
     - A stage is transparent while its clock is high: S raised inside the hold set
       ecrl_srff_1 at once, while an edge-triggered model kept Q = 0 for another 7 ns.
     - high
     - Stages are modelled as latches open while the clock is high. The Verilog of
       ecrl_buf_1 already sets and resets its state only while VCLK is high. Setup and hold
       on every data input; ``vectors`` move data only while VCLK is low.
     - signoff/ecrl.toml vectors of ecrl_buf_1; a configuration without Liberty passed logic
       on them at typ and slow (9 of 9 steps). ecrl_srff_1 is step 4, ``plan:cell:ecrl_srff_1``
   * - R3
     - One state clocked on VCLK1 for all of ecrl_jkff_1 shows the new state on Q3 while the
       circuit still holds the old one.
     - high
     - One state per stage, read by OpenSTA and Yosys. The generator already writes one
       state per ``[[stage]]`` of a cell.
     - step 5, ``plan:cell:ecrl_jkff_1``
   * - R4
     - Tables indexed by the whole ramp, while the thresholds make index_1 a 20-80% slew, so
       signoff rebuilds a different edge and every arc misses 5%.
     - high
     - index_1 is the 20-80% transition; the trapezoid segment is index_1 / 0.6, built from
       the written header, and ``[models] waveform`` states the straight edge.
     - ``test_clock_edge_matches_the_table_index`` in tests/test_char.py; signoff arcs
   * - R5
     - Characterisation alone fills a 2-core CI run; kit-size grids with every side state
       need about 260 core-minutes.
     - high
     - Budgets in core-minutes, 5 x 4 grids, 7 bisection steps, one process per arc family.
       Each landing records the wall time of every .ci/run step.
     - the closing note of each landing; ``make lib`` prints the deck count and CPU seconds
       (10 decks, about 60 CPU seconds for ecrl_buf_1 at typ and slow)
   * - R6
     - Metal1 follow-pins alone leave each VDD rail in its own NWell band, so LVS of a block
       fails and the extracted rails are unpowered.
     - medium
     - Metal4 and Metal5 straps to block pins, ``check_power_grid`` in the flow, own tracks.
       The cells keep Via1 to Metal5 out of the rail bands so that the straps' via stacks
       can land anywhere.
     - the rail-band tests in tests/test_layout.py; the block is step 6, ``plan:block:counter``
   * - R7
     - At the slow corner with 40 fF an output needs until 0.82 V of VCLK to start rising,
       so a 0.5 ns ramp point fails the 0.9 rule.
     - medium
     - Grid floor at a 1.5 ns segment, loads to 40 fF, every point checked at slow; the
       loaded_high row.
     - the characteriser's level check (lowest 0.985 of the peak at slow); rows loaded_high
       and chain_highest_mhz (doc/chain.rst)
   * - R8
     - Integrating only the power clocks gives 0 fJ for ecrl2cmos_1 and misses VDD, and a
       0/0 agreement crashes or passes on nothing.
     - medium
     - Every source the bench drives is integrated; a total below 1 aJ is an error.
     - step 7, ``plan:energy:command`` and ``ecrl:spec:energy_agreement``
   * - R9
     - One settled period of a counter is one count, whose energy depends on how many
       flip-flops toggle (0.53 to 2.1 times the mean).
     - medium
     - 16-period means; the exerciser has its own power clocks, held low in the energy bench.
     - steps 6 and 7, ``plan:block:counter``
   * - R10
     - The floor's C from the extracted netlist lacks the devices' own capacitance, and a DC
       VTP with the body at the source misses the body bias and the residue.
     - low
     - C from an AC run at mid-swing, V from the residue of the same transient, DC VTP
       printed beside it.
     - step 7, ``plan:energy:command``

Review of the rail-band redraw
------------------------------

The redrawn ecrl_buf_1 passes VCLK under the VDD rail in P+ Activ, where the plan names
GatPoly. One reader with the plan and the requirements tried to break it. The reader worked
cases by hand and ran ngspice on the extracted cell at typ (a crossed ring of four at 100 MHz,
0 and 40 fF, and slow at 40 fF), plus the kit's main and maximal DRC decks with kit cells beside
it. OpenROAD and the slow corner of the junction runs were not run. Cases that held are listed
too.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - B1
     - VCLK crosses in P+ Activ, which the plan's sentence does not allow. Any part of the
       crossing left without pSD would be N+, and its silicide would short VCLK to the well.
     - medium
     - Only a power clock on PMOS sources may cross in Activ, under pSD by pSD.c and inside
       the NWell; every other net crosses in GatPoly (doc/cells.rst).
     - ``test_only_a_power_clock_crosses_vdd_in_activ``; fault buffer_bridge_cut, caught by lvs
   * - B2
     - The crossing adds junction on VCLK: 0.621 um2 of VCLK P+ in all, 0.22 to 0.29 fF from
       the bridge. Crossed-ring energy with ideal clocks was unchanged (5.465 fJ per stage,
       47.21 fJ at 40 fF).
     - low
     - None now. A real clock generator loses part of the charge that moves, which the
       generator study will count.
     - the energy bench, ``plan:energy:command`` and ``plan:next:sine_clock_generator``
   * - B3
     - The junction to the NWell conducts when VCLK is above VDD: at 125 C, 59 nA at +0.5 V
       and 12 uA at +0.7 V for the cell's VCLK diffusion, 1.8 times as much as without the
       crossing.
     - low
     - VDD is up before any clock leaves 0 V, and the clock peak stays at VDD (doc/cells.rst).
     - a power-up bench with VDD after VCLK, ``plan:bench:power_up_order``
   * - B4
     - The well tie keeps two of four contacts. The farthest P+ is 0.88 um from a tie contact.
     - holds
     - LU.a allows 20 um.
     - the reader's maximal-deck run; signoff drc
   * - B5
     - A grid's via stack on the VDD rail above the crossings. Only the Metal1 rail lies over
       them, and the nearest Metal2 is 0.44 um from a 0.29 um Via1 pad.
     - holds
     - none needed
     - ``test_no_routing_layer_in_a_rail_band``; the block at two densities, step 6
   * - B6
     - The extraction has no resistance in the crossing (about 4 squares, 4 to 30 ohm). 1 kohm
       in series with P2's source still held 0.9989 of the peak at slow with 40 fF.
     - holds
     - none needed
     - the chain rows, step 2
   * - B7
     - A and A_N could be reached on one track only (19 Via1 places each), and Metal2 could not
       leave A upward on the 0.96 track because of the VCLK Metal2.
     - low
     - The data pads reach a second track each (A to 1.44, A_N to 0.48).
     - ``test_signal_pins_cover_a_track``; routing of the block, step 6
   * - B8
     - VCLK couples 115 aF to Y_N and 18 aF to Y, since the only tap is in the lower half. A
       floating low Y_N is kicked up by about 40 mV.
     - low
     - Characterise Y and Y_N separately.
     - the characteriser runs a deck for each output; signoff arcs on both
   * - B9
     - In ecrl_jkff_1, VCLK2 and VCLK4 lie in the upper half, and passing Y (upper) to the
       next stage's A (lower) takes two GatPoly crossings unless alternate stages are turned.
       About 14 crossings in all, far inside LU.a.
     - medium
     - The tap's half becomes a parameter of the stage, and alternate stages are turned.
     - ecrl_jkff_1, step 5, ``plan:cell:ecrl_jkff_1``

Second review of the plan
-------------------------

Three cases were raised from the plan and the specification alone. Each held and was fixed in
the plan before this landing, and the locked specification carries the rows.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - A closed ring of four buffers powers up to Y = 0 and keeps it, so only P1 ever lifts an
       output, from its residue. A P2 too weak for 40 fF at slow passes every chain row, and
       the characteriser narrows its grid instead of failing.
     - high
     - One crossed link in the ring, so the data toggles every period; the rows take the
       worst of Y and Y_N over both values. The energy bench will use an open chain with
       pseudo-random data.
     - rows chain_high, chain_low, loaded_high and startup_periods (doc/chain.rst); the energy
       chain is ``plan:energy:command``
   * - S2
     - Only ecrl_srff_1 had setup and hold. cmos2ecrl_1 with A dropped inside the hold flips
       through its static inverter while the next stage evaluates, and timing reports nothing.
     - high
     - Setup and hold on every data input of every clocked cell, both edges of a static
       input held to the low clock; our own constraint bench checks each entry.
     - ``plan:char:constraints``, ``ecrl:spec:constraint_misses``, ``plan:cell:cmos2ecrl_1``;
       the definition in tests/test_constraints.py
   * - S3
     - A residue of 0.45 to 0.7 V lets only one of two 50% falling arcs exist at each load.
     - high
     - One falling event at 80% with a 90-70% slew, above the highest residue, and a residue
       check at every fall point.
     - signoff liberty and arcs; ``test_residue_against_the_characteriser`` and the
       characteriser's own check (0.641 of the peak at slow)

Review of the changed timing model
----------------------------------

A reader with the requirements and the plan worked cases on the extracted ecrl_buf_1 and in a
Verilog simulator. Each finding changed what the characteriser builds.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D1
     - A stage is open while its clock is high, so the setup of a rising input is negative,
       and moving it 30% closer still works. The hold of a falling input is near zero, below
       30% of anything. A bench built on "30% closer must fail" could never pass.
     - high
     - The disturbed edge moves toward the failing side by 30% of the entry or two bisection
       steps, whichever is larger; working means both outputs end the hold within 0.1 of the
       peak of their rails (doc/timing_model.rst).
     - tests/test_constraints.py (negative, positive and near-zero entries, both orders); the
       bench itself is ``ecrl:spec:constraint_misses``
   * - D2
     - A characteriser driving the side inputs as a pipeline does (falling in the hold) gives
       a falling delay 9 to 35% shorter than signoff's static re-simulation.
     - high
     - Delay and slew arcs with the side inputs held static through the measured period; the
       pipeline drive only in the chain and constraint benches.
     - ``test_pipeline_drive_moves_the_recovery_delay`` (20.9 against 15.1 ps); signoff arcs
   * - D3
     - A 90-70% fall index is a fifth of the segment, not 0.6 of it, so one index per point
       gave signoff a fall three times too slow and a fall grid that missed the worst residue.
     - high
     - A fall template of its own (0.3 to 2 ns, segment = index / 0.2), every edge built from
       its own thresholds, the residue checked on the fall grid.
     - ``test_clock_edge_matches_the_table_index``; the residue check of ``make lib``
   * - D4
     - ``Y = A & VCLK`` passes signoff's logic check, since ``legal`` never applies 0/0, but a
       crossed ring built from it ends every hold with both outputs low. A D latch open on
       VCLK sticks.
     - high
     - Every stage is a state set and reset while its clock is high and held on 0/0, in
       Verilog and in the Liberty statetable.
     - ``test_crossed_ring_toggles`` and its two failing copies in tests/test_verilog.py;
       signoff logic at typ and slow
