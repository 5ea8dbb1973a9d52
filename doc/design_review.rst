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
     - the four-state statetable of ecrl_jkff_1, ``test_every_state_matches_exactly_one_row``;
       signoff liberty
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
       (ecrl_buf_1 and ecrl_and2_1 at typ and slow: 56 decks, 36 of them setup and hold
       searches, 695.5 CPU seconds, 118 s wall on 8 cores, in the ``make views`` of the
       ecrl_and2_1 landing)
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
cases through and ran ngspice on the extracted cell at typ (a crossed ring of four at 100 MHz,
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
     - ``test_only_a_power_clock_crosses_vdd_in_activ``; fault bridge_cut, caught by lvs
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
     - tests/test_jkff_layout.py; signoff drc and lvs of ecrl_jkff_1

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
     - rows chain_high, chain_low, loaded_high and startup_periods (doc/chain.rst); a weak P2
       is refused by the characteriser's level check, not by these rows (T7, fault
       ``weak_p2``); the energy chain is ``plan:energy:command``
   * - S2
     - Only ecrl_srff_1 had setup and hold. cmos2ecrl_1 with A dropped inside the hold flips
       through its static inverter while the next stage evaluates, and timing reports nothing.
     - high
     - Setup and hold on every data input of every clocked cell, both edges of a static
       input held to the low clock; our own constraint bench checks each entry.
     - the constraint bench, row constraint_misses (no miss at typ and slow for ecrl_buf_1);
       ``plan:cell:cmos2ecrl_1``; the definition in tests/test_constraints.py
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
       constraint bench, row constraint_misses; ``test_setup_of_a_moved_by_a_factor_of_two_is_caught``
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

Review of the characteriser and timing model
--------------------------------------------

One reader with the requirements (the issues of the characteriser, the timing-model findings and
the second review) and the plan tried to break what this landing built. The reader ran ngspice
on the extracted ecrl_buf_1 (the crossed ring at 100 and 166 MHz, typ and slow, 0 to 38.5 fF,
P2 narrowed to 0.15 to 0.40 um; the characteriser's own decks at 48 off-grid points for each
output and corner; small decks of its own), OpenSTA on a crossed ring with the typical Liberty,
and Icarus Verilog with and without ``-gspecify``. signoff, the fast corner and mismatch were
not run. Cases that held are listed too.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - T1
     - OpenSTA finds six combinational loops in the crossed ring and times a path through
       all four stages (4.23 ns), because the data arcs and the arcs from VCLK are
       combinational and ``when : "VCLK"`` does not turn them off.
     - high
     - None yet. How STA must see a stage is settled before the block flow; a latch on VCLK
       read by OpenSTA with the statetable's logic is the first candidate.
     - ``test_sta_sees_no_loop_in_the_crossed_ring`` (listed miss);
       ``plan:timing:sta_semantics``
   * - T2
     - The data arcs were characterised with the other output unloaded. A to Y rise at typ,
       2.5 ns, 4 fF on Y was 0.626 ns, and 0.677, 0.752 and 0.929 ns with 4, 12 and 40 fF on
       Y_N as well.
     - high
     - Every clock and data deck now loads both outputs with the table load, as signoff does.
     - ``test_data_arc_a_to_y`` in tests/test_char_second.py, both outputs loaded (0.677 ns)
   * - T3
     - The data arc swaps a settled pair with the clock at the peak. A pipeline's late input
       rises from 0/0 while the clock rises: 0.594 to 0.699 ns against 0.626, and the old
       output rises to 0.32 to 1.0 of the peak before it is pulled down, which the end-of-hold
       test of D1 cannot see.
     - medium
     - The data arc stays the swap of a legal pair, which is how signoff would drive it. The
       constraint bench takes the late input from 0/0 with the clock rising and must bound
       the old output's peak.
     - the setup searches and the constraint bench start the late input from 0/0 with the clock
       rising and print the old output's peak at the entry: 0.97 to 1.00 of the peak at typ, 0.66
       to 1.00 at slow (``make views`` of the constraints landing), bench figure ``old_peak``. No
       row limits it (Timing model, Constraints).
   * - T4
     - The moving-input drive of the D2 test pulls the inputs to 0 V, while a stage before
       only recovers to its residue (0.30 to 0.59 of the peak). In a real ring the falling
       delay is 2 to 5% below the table, not 22 to 28%.
     - medium
     - doc/timing_model.rst no longer calls that drive a pipeline's. The test keeps it, since
       it is there to show that a change of drive is seen. The constraint bench will drive
       the cell from a real stage.
     - ``test_pipeline_drive_moves_the_recovery_delay``; the constraint searches and bench drive
       every pair from an extracted ecrl_buf_1 one phase ahead, except the early rising input of
       ``hold_falling`` (Timing model, Constraints); ``test_setup_of_a_against_a_separate_sweep``
   * - T5
     - Clock arcs against the ring at 100 and 166 MHz, typ and slow, 1.5 to 40 fF: rise delay
       -2.5 to +1.3% of the table, fall delay -5 to +1%, fall slew within 2%, residue equal,
       end-of-hold level at least 0.984. Rise slews up to 7.8% high.
     - holds
     - none needed; the rise slews are T6
     - the reader's ring runs
   * - T6
     - Between grid points rising slews read up to 7.6% high, since slew is not monotonic in
       load at light load. ``default_max_transition`` of 6 ns serves falling edges too, whose
       grid ends at 2 ns.
     - low
     - None. The grid is the plan's 5 x 4 within the characterisation budget, and signoff
       compares grid points. Written down in doc/timing_model.rst.
     - the reader's off-grid run
   * - T7
     - loaded_high at slow still passes with P2 at 0.15 um (0.961 of the peak), so S1's rows do
       not catch a weak P2. Only the characteriser's 0.9 check at the 1.5 ns segment does
       (0.862 of the peak at 0.25 um).
     - medium
     - The characteriser's level check is S1's guard, and a fault narrows P2 to 0.25 um in the
       extracted netlist. A level below 0.9 is now reported even where the slew measures that
       start at 0.9 fail too.
     - fault ``weak_p2`` (command, says "below 0.9"); ``test_readable_values_keep_what_can_be_read``
   * - T8
     - The clock pin's 6.80 fF has no output load in it. With 4 fF on both outputs the clock
       delivers 12.7 fF per volt, with 40 fF 55.7 fF.
     - low
     - Written down in doc/timing_model.rst; clock drivers are sized from the energy bench.
     - the energy bench, ``plan:energy:command``
   * - T9
     - Power-up is never judged: stage 1 of the ring ends its first hold with Y at 0.39 to
       0.43 of the peak, while the Verilog model starts IQ at 0.
     - low
     - None. IQ = 0 is the value P1 gives, and an x would never leave a Verilog ring. Written
       down; startup_periods bounds the power-up.
     - row startup_periods
   * - T10
     - startup_periods compares with the phase that P1 predicts, so a legal ring in the
       other phase would score 8, a false fail.
     - low
     - None. A ring in the other phase has broken the P1-wider rule, so a fail is right.
     - tests/test_chain.py
   * - T11
     - The Verilog tests compiled without ``-gspecify``, so the specify delays were never
       simulated.
     - low
     - A crossed-ring test with ``-gspecify`` at a 2.5 ns quarter, and a copy with 4 ns delays
       that must fail.
     - ``test_crossed_ring_toggles_with_the_specify_delays``,
       ``test_crossed_ring_sees_a_delay_longer_than_a_quarter``
   * - T12
     - Sign conventions of the constraint definition: a smaller entry brings the data edge
       closer for setup and for hold, on both clock edges.
     - holds
     - none needed
     - tests/test_constraints.py
   * - T13
     - Residue against the 70% threshold: the worst is 0.641 of the peak at slow, a margin of
       64 mV, and 0.673 with a 0.30 um P2.
     - holds
     - The fast corner and mismatch must keep the check.
     - the characteriser's residue check; ``test_residue_against_the_characteriser``

Review of ecrl_and2_1
---------------------

One reader with the requirements of the second cell and the plan worked cases on the extracted
ecrl_and2_1 (series stack at 0.90 um then), in the gate bench and in the generator, and ran
``signoff run --only drc,abutment,lvs,pex,lef,logic,liberty,arcs,spec`` on a copy. Every
evaluation it ran gave the right value. Rows A5 and A6 were found while building the cell, and
A7 and A8 by the constraint searches. The constraint entries of ecrl_and2_1 and the fast corner were
not in the reader's copy and were not reviewed.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - A1
     - The series stack stayed at 0.90 um, the buffer's NMOS, while the requirement asks for no
       more width than the level needs, since those gates load the stage before. At 0.45 um
       the gate bench still gave 0.99890 and 0.0199 at slow with 40 fF.
     - medium
     - The stack is now 0.75 um. It is bound by the data arcs (A5), not by the levels.
     - doc/cells.rst (ecrl_and2_1); the gate rows; the characteriser's level check
   * - A2
     - From all nodes at 0 V with both pairs at 0/0, 1 fF on Y and 40 fF on Y_N, the cell
       settles to Y = 1 at typ and slow, against the model's IQ = 0, and Y_N sits at 0.155 of
       the peak for four holds at slow. With the loads swapped it settles to Y = 0.
     - low
     - None in the cell. P1 wider than P2 decides power-up only for similar loads on the two
       outputs, which doc/cells.rst now says. A block reaches a legal state once a legal pair
       arrives, which startup_periods bounds for the chain.
     - the reader's power-up decks; row startup_periods
   * - A3
     - The generators drew P1 equal to P2 (0.40 and 0.50 um) without an error, which breaks
       the power-up rule.
     - low
     - Both layout scripts refuse P1 no wider than P2.
     - ``test_equal_pmos_refused`` in tests/test_and2_layout.py
   * - A4
     - Y is kicked to -0.19 of the peak (slow, 1 fF) and -0.23 (typ) as A_N and B_N drop
       together, below the -0.12 of the plan's Power-up section. No harm was seen.
     - low
     - Written down in doc/cells.rst. The long wait of A6 covers its effect on the arcs.
     - the reader's run of signoff's logic vectors
   * - A5
     - With a 0.45 um stack the data arc to Y fails at slow: a pair that swaps while VCLK is
       high must pull Y_N down through the stack against P1 fully on, and Y stayed at -0.02 to
       0.35 of the peak at every grid point. At 0.60 um it reached 0.896.
     - high
     - The stack is 0.75 um (0.995 of the peak at the worst grid point).
     - the characteriser's level check on the data decks; the sweep in doc/cells.rst
   * - A6
     - signoff rebuilt VCLK to Y rise after its own wait of about 11 ns, in which the
       below-ground kick of A4 leaks away: its slew read 376 ps at slow, 2.5 ns segment, 1 fF,
       against 346 ps in our table after one segment (-8.1%).
     - high
     - The rising clock arcs are run after a wait of one segment and after 20 ns, and each
       table keeps the slower. The table then gave 379 ps.
     - signoff arcs; ``test_each_state_runs_after_both_waits``
   * - A7
     - The locked "works" judges only the end of the hold, so a rising input at its
       hold_falling entry may arrive so late that the output that should be low rises to 0.63
       to 0.85 of the peak (typ, ecrl_buf_1) during the recovery, while the next stage holds.
     - medium
     - None in the specification, which we cannot change. The bench prints the peak as
       ``recovery_low_peak`` and doc/timing_model.rst says what it is; a row for it is a
       question for the specification's owner.
     - the constraint bench's figures
   * - A8
     - The hold of a rising A or B of ecrl_and2_1 to the falling clock never bound while the
       other input of the series pair came from a real stage, because that input falls in the
       same hold before A_N or B_N lets go, so the stack never conducts. The search found no
       failing end and the entry was its end, -4.25 ns at the 2.5 ns segment.
     - medium
     - Settled by E2. With the other input held high, as a tied input is, the hold binds at
       -0.734 ns (typ) and -0.793 ns (slow) at the 2.5 ns segment, and the search takes the
       worse of the two drives. No entry of ecrl_and2_1 is the end of its search any more.
     - the characteriser's report of ``make views`` (hold_falling_A, side B=1 held); the
       constraint bench, 0 misses at typ and slow; ``test_search_that_never_fails_ends_at_the_search_end``

Third review
------------

After the landings of the characteriser and ecrl_and2_1, the project was re-measured on
independent decks, routed among kit cells and read, and one reader worked cases through the
plan for ecrl_srff_1 and ecrl_jkff_1. E1 to E4, E7 and E8 were repaired in the characteriser,
its constraint searches and benches. E3 also binds the sizing of ecrl_srff_1, and E5 and E6 were
for ecrl_jkff_1, then not built, and were taken up when it was.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - E1
     - ecrl_and2_1 hold_falling of A at the Liberty's -4.25 ns (2.5 ns segment, typ, 40 fF):
       Y_N, which must be high, starts the hold at 0.164 of the peak and reaches 0.9 only at
       0.63 of it, but ends the hold high once B has fallen, so an end-of-hold judgement called
       it working while the next stage evaluated.
     - high
     - A run is judged over the hold: each output must stay within 0.1 of the peak of its rail
       from the later of the hold's start and the unmoved reference's settling time to the end
       of the hold (``works_over`` in acorn_ecrl/char/constraints.py). The settling time is
       compared to 0.4% of the segment, the window in which the bench places an edge, and the
       search's time step is 1% of the segment (see doc/timing_model.rst).
     - ``test_dip_in_the_middle_of_the_hold_fails``,
       ``test_settling_one_step_after_the_reference_fails`` and the other cases of
       tests/test_constraints.py; the constraint bench
   * - E2
     - With B held high, ecrl_and2_1 hold_falling of A binds at about -0.77 ns (typ) and -0.84
       ns (slow), while with B falling as a pipeline drives it, it never binds, so the Liberty
       held the end of its search. A static side input is legal (the counter's T0 is tied).
     - high
     - Every side state is searched twice, with the other pairs driven by real stages and held
       as static sources, and the entry is the worse. The new entries are -0.734 ns (typ) and
       -0.793 ns (slow), with B held.
     - ``test_held_side_input_is_a_static_source``,
       ``test_and_gate_pin_decides_only_with_the_other_input_high``; the report of
       ``make views``
   * - E3
     - The whole-hold rule alone fails a nominal ecrl_srff_1 set at slow with a 1.5 ns segment
       and 40 fF: with 0.15 um NMOS, Q_N peaks at 0.118 to 0.127 of the peak 0.1 ns into the
       hold while P1 fights N1, so no edge move could work.
     - high
     - The settling time is taken from the reference for the low output as well as the high
       one, so an output that is still settling in the unmoved run is judged from where it
       settled. A reference that never settles is an error. ecrl_srff_1 is sized against this
       definition when it is drawn.
     - ``test_reference_that_never_settles_is_an_error`` (both files); ecrl_srff_1's searches
       when it lands (plan:cell:ecrl_srff_1)
   * - E4
     - A reference run one segment on the safe side cannot be built for a setup: moving the
       stage before a segment earlier makes it fall during this stage's evaluation, and a set
       then ended at 0.17 of the peak (schematic ecrl_srff_1, slow, 1.5 ns, 40 fF).
     - high
     - The reference is the unmoved pipeline drive for every kind, run for every side state,
       drive, segment and load of the search.
     - ``test_reference_works_against_itself``; every search runs its reference first
   * - E5
     - A JK state model that sets IQ to J·!IQ3 + !K·IQ3 while VCLK1 is high reads the 0/0 that J
       and K drop to in the hold as a hold of IQ3 and undoes each toggle, and a Verilog counter
       built on it printed 0001 0000 0001 0000.
     - high
     - For ecrl_jkff_1: each stage's state follows its own trees and holds when neither
       conducts.
     - ``test_counter_counts_16_states_in_order`` in tests/test_jkff_verilog.py
   * - E6
     - With four phases one clock falls in every quarter, and signoff's ``?`` covers a whole
       step, so a logic vector that spans a quarter leaves some stage in its residue and cannot
       be judged.
     - medium
     - For ecrl_jkff_1: each quarter split into a rise step and a fall step, the fall steps
       marked ``?``, and the periods that keep the state left to the toggle bench.
     - signoff logic of ecrl_jkff_1 on its vectors; the jkff rows
   * - E7
     - The constraint bench checked one column (2.5 ns) of each five-column table, and the chain
       sweep accepted a folder that stopped at 250 MHz as meeting the 250 MHz stretch row.
     - medium
     - The bench checks every column of every table at both corners, each at the segment its
       index names. The sweep reads the frequencies from its deck's ``foreach`` line and stops
       with an error when a run is missing, extra or at another frequency.
     - ``test_every_column_is_checked_at_its_own_segment``,
       ``test_sweep_that_stopped_early_fails`` and the sweep deck tests in tests/test_chain.py
   * - E8
     - The characteriser read stage 0 only and refused single-rail inputs, parsed cell.toml in
       four places and passed the checkout root eight calls deep, so ecrl_srff_1 and
       ecrl_jkff_1 could not be characterised without changing every function.
     - high
     - One cell description (acorn_ecrl/description.py: ports, stages with clock and phase,
       pairs, single-rail inputs) is loaded once and taken by every part. Shared types are in
       acorn_ecrl/char/results.py, which imports none of the modules that use it. Run folders
       go under OUT/char and netlists come from the folder named by ``--extracted``. Single-rail
       inputs and further stages come with ecrl_srff_1 and ecrl_jkff_1.
     - the Liberty of both cells equal before and after the change (``acorn-ecrl char --all``
       into a fresh folder, compared with ``diff``);
       ``test_two_runs_with_their_own_out_folders_keep_apart``

Review of the third review's repairs
------------------------------------

One reader with the repairs' requirements and the plan tried to break the landed repairs with
runs on the extracted ecrl_buf_1 and ecrl_and2_1 at typ and slow, using the characteriser's own
decks with a stage added after the tested one, and read the characteriser. It did not run
.ci/run, pytest, the whole constraint bench or the fault step.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - F1
     - A ``hold_falling`` entry lets the tested stage flip as its clock falls, while the stage after
       is still in its hold and open. ecrl_buf_1 with A_N at its typical entry (-0.559 ns, 2.5 ns
       segment, 1 fF) keeps Y at 0.905 of the peak or more in its hold and so works, but Y_N
       then rises in the recovery and an ecrl_buf_1 on the next phase ends its hold at Z = 0,
       Z_N = 1. ecrl_and2_1's A_N and ecrl_buf_1's A_N at 10 ns do the same at their entries.
     - high
     - None yet. The plan and the repairs define a constraint by this stage's hold alone, and the
       locked row counts entries by that definition, so judging the recovery as well, or a stage
       after, is a change of the plan. The case stays in as a listed miss and the pending row
       plan:timing:hold_falling_next_stage holds it open; doc/timing_model.rst tells a user to
       keep a rising input out of the hold before the evaluation.
     - ``test_stage_after_holds_at_the_hold_falling_entry`` (strict xfail: Z ends its hold at
       -0.001 of the peak)
   * - F2
     - The searches reported the CPU seconds and transients of the driven session only, so the
       cost of every ecrl_and2_1 search left out its held session, about 40%.
     - medium
     - The search returns the sum over both sessions, as the bench already did.
     - ``test_cost_of_a_family_counts_both_sessions``
   * - F3
     - Where the reference settles inside the hold, a setup entry is where the settling moves by
       0.4% of the segment. An ecrl_and2_1 B that comes late but within its own setup moves Y's
       settling by 4.6 ps (typ, 2.5 ns, 40 fF), and A then fails at its entry (12.9 ps against
       10 ps). The cost is a few picoseconds of settling, not a wrong value.
     - low
     - None in the searches. doc/timing_model.rst says that each entry holds with the other
       inputs at their pipeline time or static.
     - the reader's run; doc/timing_model.rst
   * - F4
     - ``--base`` took cells from a Liberty written with other thresholds without a word, and a
       run that characterises ecrl_buf_1 over a base leaves the other cells' setup and hold as
       they were searched with the old ecrl_buf_1 as their driver.
     - low
     - A base whose header differs is refused, and such a run says that the other cells' setup and
       hold rest on the driver as it was.
     - ``test_base_with_another_header_is_refused``,
       ``test_driver_characterised_over_a_base_is_noted``
   * - F5
     - ``acorn-ecrl build`` parsed each cell.toml twice, and the Verilog writer imported inside its
       functions.
     - low
     - The build passes its descriptions to the Verilog writer, whose imports are at the top.
     - ``test_build_writes_the_verilog_model_with_the_committed_delays``

Review of ecrl_srff_1
---------------------

One reader with the requirements of the SR flip-flop and the plan tried to break the landing
with runs on the extracted cell at typ and slow: power-up with unequal loads, setup after longer
histories, a stage after the cell, the hold searches, the storage gates tied off, the Verilog
models and the layout at 84 width sets. It did not run abutment, pex, lef, liberty or arcs at
other widths, the whole signoff run, the constraint bench as a whole, the fast corner or
mismatch.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - G1
     - With S = R = 0 from power-up and a little more load on Q_N than on Q (0 against 2 fF, 4
       against 12 fF, or four ecrl_buf_1 inputs with 3 against 7 fF of wire), the cell settles
       to Q = 1 at typ and slow and the holds keep it, while the model started at 0.
     - high
     - The Verilog model of ecrl_srff_1 starts unknown (``power_up = "x"`` in its description),
       and doc/cells.rst says a block must set or reset it before reading Q. The cell is not
       changed, because no width ratio of P1 to P2 holds against any load ratio.
     - the reader's power-up runs; ``test_set_hold_reset_hold``
   * - G2
     - The setup entries of S and R hold after one period of the old value, which is what the
       searches run. After two or more periods of it, or with R tied low, the boundary moves
       one bisection step later, and at the Liberty entry Q reaches only 0.897 to 0.899 of the
       peak (S at slow, 10 ns, 40 fF: -0.834 against -0.640 ns).
     - medium
     - None yet. The searches and the bench run three periods, the first of the old value; a
       longer history is a change of the constraint decks for every cell, listed as
       plan:char:constraint_history.
     - the reader's runs; signoff/pending
   * - G3
     - At the hold_falling entries of S and R the stage after ends its hold inverted (10 ns, 1
       fF, typ and slow), and at 2.5 ns its high output dips to 0.81 and 0.62 of the peak.
     - high
     - This is F1 for the flip-flop, on signoff/pending as plan:timing:hold_falling_next_stage.
     - the reader's runs; ``test_stage_after_holds_at_the_hold_falling_entry``
   * - G4
     - The hold_rising search moved the other single-rail input's stage to its next value at the
       tested stage's moved fall, so R rose inside the judged hold and pulled Q down. That set the
       long-segment entries (S at typ: +0.204 and +0.458 ns where -1.015 and -2.667 ns work).
     - low
     - Another single-rail input's stage keeps its own clock and takes its next value in the
       middle of its wait. The pairs of the other cells do not change between the periods, so
       their decks are as before.
     - ``test_other_single_rail_input_keeps_its_own_clock_in_a_hold_search``; the Liberty of
       ``make views`` for this landing
   * - G5
     - doc/cells.rst said that a stored 0 needs no SQN. With N6's gate on VSS the unloaded
       bench loses it in the first hold, and so does a Q_N with 4 or 12 fF more load than Q.
     - low
     - The sentence is corrected. The unloaded retention row catches either storage gate tied
       off.
     - the reader's runs; doc/cells.rst
   * - G6
     - The Verilog models treat an unknown tree as a hold (``default: ;``), so after S = R = 1
       the stage after keeps its old value instead of going unknown.
     - low
     - None. Writing the default as unknown made every stage of the crossed ring and of the
       counter unknown from time 0, when the benches' inputs are not yet driven, and both then
       failed (39 misses in the ring). S = R = 1 is outside ``legal``, which signoff holds to.
     - ``test_crossed_ring_toggles`` and ``test_counter_counts_16_states_in_order`` with the
       other default, run once
   * - G7
     - A width off the 5 nm grid (0.333 um) fails deep in the generator with an Activ error that
       does not name the width, and tools/widths.py characterised such a width without drawing it.
     - low
     - tools/widths.py refuses a width off the template's grid.
     - ``test_widths_off_the_grid_are_refused``

Review of ecrl_jkff_1
---------------------

One reader with the requirements of the JK flip-flop and the plan tried to break the landing with
runs on the extracted cells at typ and slow: the paper's counter in ngspice, power-up with J and
K tied, the sequence tables against a second deck at two more points, the clock charge period by
period, signoff's logic check on the committed and a faulty model, and the layout at ten width
sets. It did not run the whole signoff run, pex, lef, the liberty and arcs checks, the constraint
bench, the fast corner or the energy study.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - H1
     - signoff's vectors never dropped J and K to 0/0 in VCLK1's hold, so its logic check passed
       the faulty model that takes J·!IQ3 + !K·IQ3 while VCLK1 is high (33 of 33 items).
     - medium
     - The vectors drop J and K to 0/0 as VCLK4 falls, in VCLK1's hold. The committed model
       passes every item, and in the reader's run the faulty copy failed 16 of 33.
     - signoff logic; ``test_committed_vectors_are_the_generators``
   * - H2
     - With J = K tied high (the counter's T0) the wider P1 does not decide the basic cell at slow:
       alone it came up at Q = 1, and with 2 fF undecided at 0.53 and 0.81 of the peak, while the
       model starts at 0. The counter then starts at 0001 or 000x.
     - medium
     - None in the cell: a P2 of 0.30 um fixed the power-up but left Q at 0.873 of the peak at
       slow, 1.5 ns, 40 fF. doc/cells.rst says so, and the counter's bench is to count from its
       first whole period (step 6). The counter counted 16 states in order from period 1 at slow.
     - the reader's power-up and counter runs
   * - H3
     - The clock pins carried the mean charge over the sequence while the other cells carry the
       largest, and a rise that changes the state drew up to 1.46 times the written figure.
     - medium
     - Every clock pin carries the largest charge over swing, and a test compares each with a
       toggling period on a deck of its own.
     - ``test_clock_pins_of_the_flip_flop``
   * - H4
     - doc/timing_model.rst said a rise that keeps the state takes a third of the charge (0.47 to
       0.61 in the decks) and that signoff measured the pin over the same sequence.
     - low
     - The paragraph is rewritten with H3.
     - doc/timing_model.rst
   * - H5
     - The liberty row said the statetable's extra arcs have no path in the circuit, but VCLK4
       reaches Q through Q3 at VCLK1's next rise.
     - low
     - The row names the data arcs and setup and hold as ours to build, in rows of their own, and
       says the other arcs reach an output only through its own clock's edges.
     - signoff/pending
   * - H6
     - The tool row for signoff's arcs named stand-ins for delays and slews only, and nothing
       checked this cell's pin capacitances.
     - low
     - The row names the clock-pin test as well.
     - ``test_clock_pins_of_the_flip_flop``; signoff/pending


Review of the timing model of ecrl_jkff_1
-----------------------------------------

One reader with the requirements of the JK flip-flop and the plan tried to break its data arcs and
its setup and hold, working through every case of the searches and running single searches on the
extracted cell at typ and slow at the 2.5 ns segment, among them J setup_rising in three side
states and J and K hold_falling with unequal loads. It did not run the whole characterisation,
the constraint bench or signoff.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - I1
     - In six families (J hold_falling, J_N setup_rising and hold_rising, K hold_falling, K_N
       setup_rising and hold_rising) the first case holds the other pair, and the pipeline session
       started after it emptied the folder that the held session was running in, so the first
       transient stopped with no waveform.
     - high
     - The pipeline session always starts first.
     - ``test_pipeline_session_starts_before_the_held_one_in_its_folder``; the characterisation in
       ``make lib``
   * - I2
     - The searches alone break the first-release budget: a family takes 180 transients and about
       133 CPU seconds a corner, so the 24 take about 53 core-min against 40 for every first-release
       cell. About half of each transient is the two lead periods, which every bisection step runs
       again.
     - medium
     - None yet. A run that saves the state after period 0 and starts each bisection step from it
       would halve the searches. The overrun stands on signoff/pending.
     - the characteriser's report (``make lib``); signoff/pending
   * - I3
     - One load drove all eight outputs, so Q3 and Q3_N always carried the load of Q and Q_N. With
       1 fF on Q and 40 fF on Q3 the hold_falling entry at slow came three bisection steps later than
       the table (J -2.082 against -1.906 ns, K -1.496 against -1.320 ns), and the bench used the
       same equal loads.
     - medium
     - The outputs fed back take the other end of the load pair in the searches and in the bench.
       The committed tables are J -1.906 and K -1.320 ns there.
     - ``test_outputs_fed_back_take_the_other_end_of_the_loads``; the constraint bench
   * - I4
     - ``when : "VCLK1 & VCLK4"`` of the data arcs leaves out the stored value, so a J arc also
       stands after a stored 1, where J does nothing.
     - low
     - None. ``when`` reads input pins, and the arc is then present but never taken, which is safe
       in time. doc/timing_model.rst says so.
     - doc/timing_model.rst
   * - I5
     - Found by the constraint bench of this landing, not by the reader: J_N and K_N worked over
       the whole search of setup_rising and hold_rising at most columns, so their entries sat at
       the search's end, and the bench counted 16 misses at each corner.
     - medium
     - None that holds. A rule that dropped these constraints, since the pair at 0/0 holds the
       value that the pin sets, was tried and withdrawn after K1. The entries stay at the
       search's end, and ``constraint_misses`` stands on signoff/pending.
     - the constraint bench; signoff/pending

Review of the J_N and K_N constraints
-------------------------------------

One reader with the requirements and the plan tried to break the rule of I5 with the project's
search on a copy without it, at typ and slow and at the 1.5 to 4 ns segments, and with 480
separate runs of the flip-flop fed by real stages (three histories, four load pairs, typ and
slow, 1.5, 2.5 and 10 ns). The stored value held in every run. It did not run the whole
characterisation or the bench.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - K1
     - Without the rule, the search finds binding entries where the Liberty had none: K_N
       setup_rising at slow, 1.5 ns, -0.006 ns (40 fF, J = 1 held after a toggle to 1), K_N
       hold_rising -1.263 ns there, and J_N hold_rising -1.603 ns (typ) and -1.779 ns (slow) at
       1.5 ns.
     - high
     - The rule is withdrawn, and every pin carries all three constraints.
     - ``test_every_pin_has_every_constraint``; the characteriser's report
   * - K2
     - The rule took holding the value for staying in the band. Without the late pin's tree
       clamping the low output, the high one at 40 fF stood 0.10 to 0.16 of the peak below its rail
       at the reference's settling time in 38 of 192 paired runs, and reached 90% up to 188 ps later.
     - medium
     - doc/timing_model.rst describes the mechanism instead of the rule.
     - the reader's paired runs
   * - K3
     - After a toggle to 1, with J = 1 from a real stage in both periods and K_N late, Q_N is
       coupled up to 0.10 to 0.11 of the peak at the start of the hold at 1 fF, at every segment
       and both corners. The searches drive a side pair that keeps its value only as a static
       source, so they never run this history.
     - medium
     - None yet. A stage-driven side case beside the held one would add a third of the
       searches again, with the budget already overrun; it stands on signoff/pending.
     - the reader's run at typ, 2.5 ns, 1 fF; signoff/pending
   * - K4
     - The searches load Q and Q_N equally. 40 fF on Q with 1 fF on Q_N gave the largest
       deviations in K2 (up to 0.164 of the peak against 0.111 with equal loads), for J and K too.
     - medium
     - None yet, for the same cost; it stands on signoff/pending.
     - the reader's runs with unequal loads; signoff/pending

Review of the documents' conditions
-----------------------------------

Probe runs outside the project's benches were read against the documents.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - L1
     - Unstated conditions: clock-arc input edges, real driving stages, toggle after a hold,
       ecrl_and2_1 input capacitance with the other input high, storage fast and hot.
     - medium
     - Conditions written down; no table changed.
     - the probe runs; none committed
