Gate bench
==========

The gate bench judges ecrl_and2_1 in a chain of phases, where its inputs come from real
ecrl_buf_1 stages and a real stage loads its outputs. Two buffers on VCLK2 drive A/A_N and
B/B_N of the gate on VCLK3, and a buffer on VCLK4 takes Y/Y_N. Y and Y_N carry 40 fF each
(``cload``, which a row or ``--at`` can change). The inputs and the loading stage keep the
gate's output edges and levels as they are in a pipeline, which a bench with ideal inputs
would not.

The buffers are fed from ideal dual-rail sources that stand for a stage on VCLK1. The true
rail of each pair is the VCLK1 waveform itself and the other rail stays at 0 V, so each pair
is complementary while VCLK1 is high and both rails drop to 0 V as VCLK1 recovers, during
the buffers' hold. The data steps in the middle of VCLK1's wait, where both rails are at 0 V.
We used ideal sources rather than more buffers so that the input sequence is exact from the
first period.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - benches/gate.sp
     - bench ``gate``: the clocks and sources, the three buffers, the gate and its loads, 100 MHz
       for 18 periods, written to gate.txt
   * - benches/gate.py
     - its figures, run by signoff as the bench's post script, with the waveform reader and
       clock checks of benches/chain.py

Input sequence
--------------

The pair (A, B) changes once a period in a de Bruijn order of the four pairs, so every pair
follows every pair, and each pair is reached both after Y = 1 (from 11) and after Y = 0.

.. list-table::
   :header-rows: 1

   * - Period
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
     - 16
   * - AB
     - 00
     - 00
     - 01
     - 00
     - 10
     - 00
     - 11
     - 01
     - 01
     - 10
     - 01
     - 11
     - 10
     - 10
     - 11
     - 11
     - 00

A pair driven in period n reaches the gate in VCLK3's hold that ends at n T + 5T/4. Period 0
follows power-up and has no pair before it, so the script judges periods 1 to 16, which hold
each of the 16 steps exactly once.

Figures
-------

The script reads the source pairs at the end of each VCLK1 hold and the gate's outputs at the
end of each VCLK3 hold. The expected value is A & B of the pair that the sources drove, not a
copy of the sequence, and the script stops with an error when a source pair is not
complementary or when the judged periods miss any of the 16 steps. As with the chain bench,
it also stops when a clock is not the trapezoid at the corner's supply with its quarter-period
lag, and when the file is missing, short or holds anything but numbers.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Limit
     - Meaning
   * - gate.high_frac
     - gate_high
     - 0.9 or more
     - the lowest expected high output, over Y and Y_N and periods 1 to 16, as a fraction of
       the corner's supply
   * - gate.low_frac
     - gate_low
     - 0.1 or less
     - the highest expected low output, same periods
   * - gate.wrong_values
     - gate_values
     - 0
     - the periods in which the expected high output is at or below half the supply, or the
       expected low output at or above it

A pair that reads the wrong value, or no value, is counted by wrong_values even where a level
row would catch it too, so an inverted or OR-like gate fails its own row. The rows are in
signoff/ecrl.toml, and signoff judges them on the extracted netlists.

Results
-------

The figures below come from ``signoff run signoff/ecrl.toml`` on the extracted cells, with the
series stack at 0.75 um (doc/cells.rst), and from ``signoff sim ... --schematic`` on the
schematics as first drawn, with the stack at 0.90 um. There is 40 fF on Y and Y_N.

.. list-table::
   :header-rows: 1

   * - Netlist, corner
     - high_frac
     - low_frac
     - wrong_values
   * - extracted, typ (tt, 1.20 V, 25 C)
     - 0.99977
     - 0.00663
     - 0
   * - extracted, slow (ss, 1.08 V, 125 C)
     - 0.99929
     - 0.00802
     - 0
   * - schematic, typ
     - 0.99979
     - 0.00508
     - 0
   * - schematic, slow
     - 0.99933
     - 0.00659
     - 0

Second method
-------------

``test_figures_agree_with_measures`` in tests/test_gate.py runs gate.sp on the schematics at
tt with a ``.meas tran ... find ... at=`` line for Y and Y_N at each end of hold, at the times
worked out by hand (n T + 5T/4 for period n), and takes the figures from those values with the
expected value of each period from the sequence table above. The test requires agreement
within 1e-4 of the supply. In one run of that test the measures gave 0.9997933 and 0.0050753
with no wrong value, and the script gave the same figures to within 1e-9.

Stack width
-----------

N1 and N2 of ecrl_and2_1 were 0.90 um when we swept both together on
copies of the typ and slow decks that ``signoff sim ... --schematic`` wrote, with the PMOS
pair and N3 and N4 as drawn, and read the figures with gate.py. The cell's files were not
changed. wrong_values was 0 in every run.

.. list-table::
   :header-rows: 1

   * - N1 = N2 (um)
     - typ high_frac
     - typ low_frac
     - slow high_frac
     - slow low_frac
   * - 0.15
     - 0.99982
     - 0.01834
     - 0.97663
     - 0.18561
   * - 0.20
     - 0.99982
     - 0.02361
     - 0.89450
     - 0.26996
   * - 0.25
     - 0.99982
     - 0.01686
     - 0.98446
     - 0.16353
   * - 0.30
     - 0.99982
     - 0.01213
     - 0.99580
     - 0.09142
   * - 0.45
     - 0.99982
     - 0.00734
     - 0.99888
     - 0.02205
   * - 0.60
     - 0.99982
     - 0.00559
     - 0.99919
     - 0.00974
   * - 0.75
     - 0.99982
     - 0.00518
     - 0.99928
     - 0.00672
   * - 0.90
     - 0.99979
     - 0.00508
     - 0.99933
     - 0.00659
   * - 1.20
     - 0.99972
     - 0.00516
     - 0.99937
     - 0.00674
   * - 1.50
     - 0.99965
     - 0.00524
     - 0.99938
     - 0.00681

The stack only has to discharge Y_N from its residue while VCLK3 rises, and a narrow stack
leaves Y_N up and lets Y lag, so pair 11 is the worst case in every run up to 0.75 um. At slow,
0.30 um is the narrowest width in the sweep that meets both levels, with low_frac only 0.009
under its limit, and 0.45 um keeps 0.08 of margin. Wider stacks gain less than 1e-4 and add
gate load on the buffers in front, although at 100 MHz that load moved the buffers' high level
at the end of hold by less than 1e-4 (0.99978 at slow for both 0.90 and 1.50 um). The sweep
reads 0.15 um better than 0.20 um at slow, which we have not looked into. The levels are
therefore not what sets the stack. The data arcs are, and doc/cells.rst gives the sweep that
put it at 0.75 um.

Not run: mismatch samples, the fast corner, loads other than 40 fF, frequencies other than
100 MHz, and the width sweep on the extracted cell. The buffers in front were not fed from
more buffers.
