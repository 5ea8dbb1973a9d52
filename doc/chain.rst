Chain of phases
===============

The chain rows of the specification judge ecrl_buf_1 in the circuit it is made for. Four
buffers form a ring, each on its own power clock, so that every stage evaluates while the
stage before it holds. Stage 1 takes stage 4's outputs crossed (A from Y_N and A_N from Y),
which makes the data toggle every period. Every output drives exactly one input and carries a
capacitor of ``cload`` to ground, 0 unless a row sets it.

Bench
-----

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - benches/chain_ring.sp
     - the ring, its four clocks, VDD on the PMOS bodies and the eight load capacitors
   * - benches/chain.sp
     - bench ``chain``, the ring at 100 MHz for nine periods, written to chain.txt
   * - benches/chain_sweep.sp
     - bench ``chain_sweep``, the same ring from 100 to 500 MHz in steps of 50 MHz, one file
       for each frequency
   * - benches/chain.py
     - the figures of both benches (``--sweep`` for the second), run by signoff as the
       benches' post script

Each clock is a trapezoid of period T with four segments of T/4: wait at 0 V, evaluate, hold
at the corner's supply, and recover. VCLK1 begins with its wait at t = 0 and every later clock
lags the one before it by T/4. No node has an initial condition, so the run starts from the
operating point with every clock at 0 V, where every output is below 0.1 mV.

The script finds the period and the end of each hold in the clock waveforms themselves. It
stops with an error when a clock does not peak at the corner's supply, does not lag VCLK1 by
its quarter periods, or is not the trapezoid above, and when a file is missing, short or holds
anything but numbers.

Figures
-------

The script reads both outputs of every stage at the end of each of its holds. Which output
should be high follows from power-up. In the first period stage 1 sees both inputs at 0 and
settles to Y = 0, because P1 is wider than P2. Each later stage carries the value of the stage
before it a quarter period later, and stage 1 carries the inverse of stage 4's previous value.
Y is therefore high in odd periods, counting from 0, at every stage. A ring that sticks, loses
its data or runs a period late puts an expected high output low, and high_frac fails.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - chain.high_frac
     - the lowest expected high output from the third period on, as a fraction of the
       corner's supply
   * - chain.low_frac
     - the highest expected low output from the third period on, as a fraction of the supply
   * - chain.startup_periods
     - the periods before the first one from which every stage ends each hold with its high
       output at 0.9 of the supply or more and the other at 0.1 or less; 8 if the last period
       fails
   * - chain_sweep.highest_mhz
     - the highest frequency of the sweep up to which high_frac and low_frac hold at every
       frequency; 0 if 100 MHz fails

The levels are judged from the third period on because the startup_periods row allows two.
The sweep also prints high_frac and low_frac at each frequency.

Results
-------

The figures below come from ``signoff sim signoff/ecrl.toml chain chain_sweep --corner typ -j 2``
and the same with ``--corner slow``, on ecrl_buf_1 as ``signoff extract`` extracts it from this
layout (capacitance only). A run of ``signoff run signoff/ecrl.toml --only spec`` gave the same
worst values.

.. list-table::
   :header-rows: 1

   * - Corner
     - cload
     - high_frac
     - low_frac
     - startup_periods
   * - typ (tt, 1.20 V, 25 C)
     - 0
     - 0.99998
     - 0.03704
     - 1
   * - typ
     - 40 fF
     - 0.99994
     - 0.00261
     - 1
   * - slow (ss, 1.08 V, 125 C)
     - 0
     - 0.99992
     - 0.04479
     - 1
   * - slow
     - 40 fF
     - 0.99964
     - 0.00226
     - 1

.. list-table::
   :header-rows: 1

   * - MHz
     - typ high_frac
     - typ low_frac
     - slow high_frac
     - slow low_frac
   * - 100
     - 0.99998
     - 0.03704
     - 0.99992
     - 0.04479
   * - 200
     - 0.99991
     - 0.05131
     - 0.99965
     - 0.06261
   * - 300
     - 0.99974
     - 0.05963
     - 0.99919
     - 0.07057
   * - 400
     - 0.99955
     - 0.06533
     - 0.99650
     - 0.06516
   * - 500
     - 0.99921
     - 0.06747
     - 0.99572
     - 0.06096

The table shows every other step of the sweep. highest_mhz is 500 at both corners, which is the top of the sweep and not a limit of the cell.
We extended the sweep deck by hand once, to 2500 MHz in steps of 200 MHz, outside signoff and
without committing it. The ring then held every frequency at typ, and up to 1900 MHz at slow,
where high_frac fell to 0.81 at 2100 MHz and the data was lost at 2300 MHz. The clocks in all
these runs are ideal sources.

startup_periods is 1 everywhere because stage 1 is the only stage whose inputs are both 0 in
its first evaluation. Nothing then pulls its Y down, and Y ends that hold at 0.47 V at typ and
0.46 V at slow without load. Every stage is clean from the second period on.

A low output dips below ground while the high output of its stage recovers. The chain.txt of
the same runs, from 20 ns on, reaches -0.31 V at typ and -0.26 V at slow without load, and
-0.02 V with 40 fF.

Second method
-------------

``test_figures_agree_with_measures`` in tests/test_chain.py runs chain.sp on the schematic at
tt with a ``.meas tran ... find ... at=`` line for each output at each end of hold, at the times
worked out by hand (n T + (k + 2) T / 4 for stage k in period n), and takes the figures from
those values with Y high in odd periods. The three figures agree with the script's within 1e-4
of the supply. Run once by hand from the test's folder, the deck gave 1.000012, 0.053282 and 1
by both methods. We did the same once by hand on the four extracted runs of the table, with the measure
lines added to signoff's own run.sp in place of the waveform writer. All three figures agreed
with signoff's to within 1e-6 at typ and slow, with 0 and 40 fF.

Not run: mismatch samples, the fast corner, other temperatures, and clocks with a source
resistance or from a clock generator.
