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
     - step 2; open as ``plan:doc:timing_model``, ``ecrl:liberty`` and ``ecrl:arcs``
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
     - step 2, ``plan:char:characteriser``
   * - R5
     - Characterisation alone fills a 2-core CI run; kit-size grids with every side state
       need about 260 core-minutes.
     - high
     - Budgets in core-minutes, 5 x 4 grids, 7 bisection steps, one process per arc family.
       Each landing records the wall time of every .ci/run step.
     - the closing note of each landing; the characteriser's deck count from step 2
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
     - step 2, ``ecrl:spec:loaded_high``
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
     - the characteriser, step 2
   * - B9
     - In ecrl_jkff_1, VCLK2 and VCLK4 lie in the upper half, and passing Y (upper) to the
       next stage's A (lower) takes two GatPoly crossings unless alternate stages are turned.
       About 14 crossings in all, far inside LU.a.
     - medium
     - The tap's half becomes a parameter of the stage, and alternate stages are turned.
     - ecrl_jkff_1, step 5, ``plan:cell:ecrl_jkff_1``
