Timing model
============

An ECRL stage is timed from its own power clock. While VCLK is high the stage is open, like a
DCVSL gate: the NMOS tree that conducts pulls one output to 0 V and the cross-coupled PMOS
pull the other up with the clock. When VCLK falls, the high output follows it down until the
PMOS can no longer conduct and is left floating at a residue. An output is therefore not a
plain three-state pin. Its tree can pull it low at any clock level, and it can only be high
while its clock is.

.. list-table::
   :header-rows: 1

   * - Output state
     - Clock
     - Inputs
     - Output
   * - evaluated 1
     - rising or high
     - function true
     - follows the clock up to the peak
   * - evaluated 0
     - any
     - its own tree conducts
     - pulled to 0 V by the tree
   * - recovering
     - falling
     - any
     - follows the clock down to the residue
   * - floating
     - low
     - no tree conducts, or function true
     - residue, not driven

In a pipeline the inputs of a stage come from the stage before, one phase earlier. They swap
only while the stage's clock is low, and in its hold they fall as the stage before recovers,
to that stage's residue, which the model reads as 0/0. The stage must keep its value through
that, which is what the model below is built around.

State model
-----------

Every stage holds a state IQ. While its clock is high, the tree on Y_N sets it and the tree on
Y resets it. When neither tree conducts, IQ is held, and when both conduct it is unknown. The
outputs are the state gated by the clock:

.. code-block:: text

   Y   = IQ & VCLK
   Y_N = !IQ & VCLK

The Verilog model (verilog/ecrl_buf_1.v) and the Liberty statetable say the same. For
ecrl_buf_1 the statetable on ``A A_N VCLK`` is:

.. list-table::
   :header-rows: 1

   * - A
     - A_N
     - VCLK
     - next IQ
   * - H
     - L
     - H
     - H (set)
   * - L
     - H
     - H
     - L (reset)
   * - L
     - L
     - H
     - N (held)
   * - H
     - H
     - H
     - X
   * - any
     - any
     - L
     - N (held)

ecrl_and2_1 has the same model with wider conditions: it is set by ``A & B`` and reset by
``A_N | B_N`` (cells/ecrl_and2_1/cell.toml), so a statetable on ``A A_N B B_N VCLK`` holds on
every pair with both trees off, for example A = 1 with B = B_N = 0. The generator writes both
from the ``[[stage]]`` of the cell description. ``test_and2_verilog_follows_the_liberty``
drives the Verilog model through the four pairs at every phase (wait, evaluate, hold with the
inputs at 0/0, recover), each pair after a high and after a low output, and compares it with
the typical Liberty's statetable and functions, stepped in Python. In the crossed ring, stage 3
is an ecrl_and2_1 with B held true.

The Verilog model starts with IQ = 0, because P1 is wider than P2 and a stage that powers up
with both inputs low settles to Y = 0, Y_N = 1.

Two simpler models are wrong, and tests/test_verilog.py keeps them as failing cases on a
copy of the model. With ``Y = A & VCLK`` every output of a crossed ring of four stages is 0
at the end of each hold, because the inputs have dropped to 0/0 by then (39 misses in 39
checked holds). A D latch open while VCLK is high takes the 0/0 as data and the ring sticks at
one value (49 misses). The committed model toggles every stage every period with no miss. That
run is ``test_crossed_ring_toggles`` on tests/cases/verilog/crossed_ring.v under Icarus
Verilog.

Arcs
----

All arcs are characterised on the netlist that ``signoff extract`` writes, with the kit's
models for the corner.

.. list-table::
   :header-rows: 1

   * - Arc
     - Sense
     - Meaning
   * - VCLK to Y and Y_N, rise
     - positive unate
     - the output evaluating to 1, from the rising clock
   * - VCLK to Y and Y_N, fall
     - positive unate
     - the single falling event: the output leaving its high level as the clock falls
   * - A, A_N to Y and Y_N
     - positive or negative unate, ``when : "VCLK"``
     - the pair swapping while the stage is open

An output has exactly one falling event, and it exists at every grid point. The residue that
the recovery leaves, and its later discharge by the NMOS tree while the clock is low, belong
to the low state and get no arc. A falling arc timed at 50% cannot serve, because the residue
runs from about 0.45 to 0.64 of the peak over the grid: at light load only the recovery
crosses 50%, and at heavy load only the later discharge does. The fall thresholds are
therefore set above the highest residue.

.. list-table::
   :header-rows: 1

   * - Threshold (share of the peak)
     - Rise
     - Fall
   * - delay, input and output
     - 50%
     - 80%
   * - slew
     - 20% to 80%
     - 90% to 70%

The characteriser checks at every point of the fall grid that the residue at the end of the
recovery stays below the lower fall threshold, and stops if it does not. The highest residue
on the grid is 0.577 of the peak at typ and 0.641 at slow (ecrl_buf_1, Y, 40 fF, 1.5 ns
segment; the report of ``make lib``).

Tables and edges
----------------

Every power clock is a trapezoid of four equal segments (wait, rise, hold, fall). index_1 is
the input's transition by the thresholds of its own edge, and every edge is straight, which
``[models] waveform`` in signoff/ecrl.toml states to signoff. Rising and falling inputs
therefore have separate templates over the same five segments, so one symmetric trapezoid
serves both tables of a grid point.

.. list-table::
   :header-rows: 1

   * - Template
     - index_1 (ns)
     - Segment
     - index_2 (pF)
   * - ecrl_rise_5x4
     - 0.9, 1.5, 2.4, 3.9, 6 (20-80%)
     - index / 0.6
     - 0.001, 0.004, 0.012, 0.04
   * - ecrl_fall_5x4
     - 0.3, 0.5, 0.8, 1.3, 2 (90-70%)
     - index / 0.2
     - 0.001, 0.004, 0.012, 0.04

The segments are 1.5, 2.5, 4, 6.5 and 10 ns, so 100 MHz (2.5 ns) is a grid point. The grid and
thresholds are in tech/char.toml. The characteriser writes the Liberty header first, reads the
thresholds back from it, and builds every clock and data edge from them, so that signoff,
which rebuilds each edge from the same header, drives the same waveform. A table takes its
template from the edge of its related pin: a negative-unate arc's cell_rise is indexed by a
falling input. Every point must reach 0.9 of the peak by the end of its hold. At slow the
lowest is 0.985 (Y, 40 fF, 1.5 ns segment), so the grid needs no narrowing. This check is also
what refuses a weak P2: the chain rows at 100 MHz still pass a P2 of 0.15 um, while the
characteriser stops at 0.862 of the peak with 0.25 um (fault weak_p2).

signoff compares table entries only at grid points. In a run of 48 points between them for each
output and corner (design review T6), delays stayed within 4.7% of ngspice, but rising slews
were up to 7.6% high, because the output's slew is not monotonic in load at light load (0.48,
0.41, 0.44 and 0.60 ns at 1, 4, 12 and 40 fF, typ, 2.5 ns segment). ``default_max_transition``
is 6 ns and serves falling edges too, whose grid ends at 2 ns. A symmetric power clock within 6
ns of rise is within 2 ns of fall, but an output's fall slew at 40 fF and a 10 ns segment (2.3
ns at slow) lies past the fall grid, where a timer extrapolates.

Side inputs
-----------

Delay and slew arcs are characterised with the side inputs held static through the measured
period, at the slowest legal state, because signoff re-simulates an arc that way and takes the
slowest side state. Before the measured period, each transient runs one period of the other
value. Its inputs stay static and drop to 0/0 in a 100 ps edge in the middle of its hold, which
kicks the output below ground through its own tree's gate, and the measured state's inputs rise
in a 100 ps edge in the middle of the wait. The tables are reproduced only with these edges:
with the same inputs falling linearly to 0 V over the whole hold, the rising transition of
ecrl_and2_1 from VCLK to Y_N (A = 1, B = 0 after a set, slow, 2.5 ns segment, 4 fF) came out
longer than the table by more than signoff's 5% (design review L1).

The tables hold for held inputs, as signoff re-simulates them. A real stage before recovers only
to its residue, so with ecrl_buf_1 stages on the phase before driving the inputs (ideal clocks,
the table load on both outputs, 2.5 ns segment, typ and slow), the output starts its rise near
0 V instead of below ground. The rising slews of ecrl_buf_1 and ecrl_and2_1 are then longer than
the tables by more than 5% at the 4 fF column, the worst case being ecrl_and2_1 VCLK to Y_N with
A = 1, B = 0 after a set, and those of ecrl_and2_1 at the 12 fF column as well; at 1 and 40 fF
they are within 5%. The rising delays are then shorter than the tables (design review L1).

Both outputs carry the table load, as in a pipeline where each drives the next stage, and as
signoff loads them. With the other output unloaded, the data arc from A to Y read 8% short at
4 fF and 49% short at 40 fF (design review T2).

The period before is run once for each state of the other value, and the measured rise once
after a wait of one segment, as in a pipeline, and once after a long wait of 20 ns
(``[history]`` in tech/char.toml). Each table takes the slowest of these runs. The long wait
matters for ecrl_and2_1, whose Y is kicked below ground by two gates (A_N and B_N) as they
drop. Over a long wait that kick leaks away, and Y then rises with a longer slew. signoff runs
the wait with its own step length (about 11 ns), and at slow with a 2.5 ns segment and 1 fF it
read the rising slew of VCLK to Y as 376 ps, against 346 ps after one segment (-8.1%) and 379
ps after 20 ns. The rising delay is the other way round (612 ps after one segment, 587 ps
after 20 ns), so the table holds the larger of each.

The run of ``vectors`` that signoff simulates starts in a hold (``VCLK=1 A=0 A_N=1``) for the
same reason. signoff starts a rising arc from the first step that reaches its state with the
clock low. With a run that started with the clock low, one of the two outputs rose from rest,
and at the four grid points that signoff picked that rise was 8 to 19% faster than our table,
with slews 11 to 22% longer.

Inputs that move during the measured period (up in the wait, down to 0 V in the hold) change
the falling event, because the tree that holds the other output low lets go before the clock
falls. ``test_pipeline_drive_moves_the_recovery_delay`` runs one grid point both ways (typ, 2.5
ns segment, 1 fF): the falling delay from VCLK is 20.9 ps held, as the Liberty has it, and 16.3
ps with the moving inputs, 22% shorter, which signoff's 5% would not accept. The held residue
is also the higher one, so the residue check is made on the safe side. That drive is harsher
than a real one, since the stage before only recovers to its residue: in a ring of four the
falling delay was 2 to 5% below the table at typ and slow (design review T4). The chain benches
(doc/chain.rst) drive each stage from a real one, and so do the constraint searches and bench
(see Constraints).

Pin capacitance
---------------

.. list-table::
   :header-rows: 1

   * - Pin
     - How
     - typ (fF)
     - slow (fF)
   * - A, A_N
     - charge over swing, clock and other input low
     - 1.50, 1.49
     - 1.45, 1.44
   * - VCLK
     - charge delivered as it rises, after a period of the other value, worst state
     - 6.80
     - 6.37
   * - Y, Y_N
     - small-signal at 1 MHz, clock and inputs low
     - 2.24, 2.29
     - 2.28, 2.29

A large swing on an output with the clock low turns its PMOS on into the clock and reads
several times too high, so output capacitance is small-signal. The clock's capacitance is the
charge it delivers per volt as it rises at the 100 MHz segment, output charge and crowbar
current included. As it falls it takes back only about 2.5 fF per volt, because the residue
stays on the output. The difference is the cell's energy, which the energy study will count.
The figure has no output load in it: with 4 fF on both outputs the clock delivers 12.7 fF per
volt, and with 40 fF 55.7 fF (design review T8). A clock driver must be sized from the energy
bench, not from this pin capacitance.

A and B of ecrl_and2_1 are taken in the same way, with the clock and the other input low, when
the inner node of the stack floats. With the other input high, the state in which A or B
switches the gate, the channel of the stack charges as well: A then takes markedly more, beyond
signoff's factor of 1.35 at typ and slow, and B a little more. Static timing therefore
under-reads the load of a net into A or B (design review L1).

Constraints
-----------

Every data input of a clocked cell has setup and hold to its own power clock. A dual-rail
input may rise up to its setup point (setup to the rising clock) and no earlier than its hold
after the clock has fallen (hold to the falling clock), and may fall only once the evaluation
is over (hold to the rising clock). A static input, such as A of cmos2ecrl_1, drives both
trees through its inverter, so both of its edges are held to the low clock.

.. list-table::
   :header-rows: 1

   * - Liberty group on the input pin
     - Table
     - Data edge
     - Clock edge, index_1
     - Entry
   * - ``setup_rising``
     - ``rise_constraint``
     - rising, 50%
     - rising, 50%, ecrl_clock_rise_5
     - clock crossing minus data crossing
   * - ``hold_rising``
     - ``fall_constraint``
     - falling, 80%
     - rising, 50%, ecrl_clock_rise_5
     - data crossing minus clock crossing
   * - ``hold_falling``
     - ``rise_constraint``
     - rising, 50%
     - falling, 80%, ecrl_clock_fall_5
     - data crossing minus clock crossing

Each table has five entries, one for each segment of the grid, indexed by the clock's
transition by the thresholds of its own edge, as the delay tables are. Crossings are taken at
the header's delay thresholds. Setup and hold are both written so that a smaller entry brings
the data edge closer to the clock, so the failing side is always the smaller one.

When a cell works
~~~~~~~~~~~~~~~~~

The next stage evaluates during this stage's hold, so the outputs are judged over the whole
hold, not only at its end. Every case is first run with the normal pipeline drive, unmoved: the
reference. For each output, the reference's settling time is the earliest time after which it
stays within 0.1 of the peak of its rail up to the end of the hold. A run works when each
output stays within 0.1 of the peak of its rail from the later of the hold's start and that
settling time to the end of the hold. A reference whose output never settles is an error, so
the reference works at every point that a search or the bench visits.

An output can still be settling as the hold begins. With 40 fF on a 2.5 ns segment, Y of
ecrl_buf_1 enters its band 282 ps into the hold at typ in the reference of the setup of A, and
the constraint is then set by how much a moved edge delays that entry. We compare settling
times to a resolution of 0.4% of the segment, the window in which the bench places a data edge,
because two runs whose edges differ by a few picoseconds settle apart from the time steps
alone. With a time step of 4% of the segment, Y_N in the hold of A_N (ecrl_buf_1, typ, 2.5 ns,
40 fF) settled 135.3 to 140.4 ps into the hold over moves of -60 to 70 ps in no order, and with
1% it stayed within 134.1 to 134.5 ps. The searches therefore run at 1% of the segment.
``tools/settling.py ecrl_buf_1 A_N hold_rising typ 2.5 --step 0.04`` prints that sweep.

An entry is right when the cell works at it and fails once the data edge moves toward the
failing side by 30% of the entry or two bisection steps, whichever is larger.
acorn_ecrl/char/constraints.py holds this definition and tests/test_constraints.py its cases:
a waveform that dips in the middle of the hold and recovers fails, an output that settles one
bisection step after the reference fails, one that settles just within the resolution works and
one just past it fails, and a reference that never settles is an error.

Drive
~~~~~

The cell is driven as a pipeline drives it. Every input pair comes from an extracted ecrl_buf_1
on its own trapezoid one quarter period ahead, whose inputs switch in the middle of its wait.
Its outputs rise with its clock and recover to their residue, and its tree pulls the residue to
0 V once its next value arrives. The transient runs one period of the other value and then the
measured period, whose hold is judged. Both outputs carry the load. The other pairs sit in
every side state in which the tested pin decides the output (for ecrl_and2_1, A only counts
with B high), and each side state is run twice: driven by a real stage, which falls in the
hold, and held as static sources, as a tied input is (the counter's T0). The entry is the worse
of the two. To move the data edge, the stage before moves its clock in the measured period.

.. list-table::
   :header-rows: 1

   * - Kind
     - What moves
     - Search (segments)
   * - ``setup_rising``
     - the stage before's whole pulse, later. The pair sits at 0/0 while the clock rises and the
       late input then comes up from 0 V.
     - 0 to 2.5
   * - ``hold_rising``
     - the stage before's fall, earlier, until its hold is gone, then its whole pulse. It takes its
       next value, the other one, as soon as its clock is down.
     - 0 to 2
   * - ``hold_falling``
     - a straight edge over one segment from 0 V, earlier, into the hold before
     - 0 to 3

A rising input that comes too early cannot come from a real stage. Its clock would have to fall
early too, which takes the other rail of the same pair down inside the hold that is judged, and
the search would find that rail's hold instead. ``hold_falling`` therefore drives the tested pin
with an ideal edge while its partner still comes from the stage before.

The constraints hold for a data edge from a real ECRL stage, which rises with its clock and
recovers to its residue. A straight edge of the same 20-80% time turns the tree on later, and in
the third review the earlier Liberty's setup of ecrl_buf_1's A failed by 0.33 ns (typ) and 0.43
ns (slow) when a straight edge drove it at 40 fF. A static driver, such as cmos2ecrl_1 or a
bench's own source, must therefore not be checked against these entries. cmos2ecrl_1 gets setup
and hold of its own static A to its low clock (plan:cell:cmos2ecrl_1), and a bench source must
put its edge where a real stage would, as the chain benches do by using real stages.

The search is a bisection of 7 steps over the range above (a step of 48.8 ps for a setup at the
2.5 ns segment) for each side state, each drive and loads of 1 and 40 fF. The entry is the
largest. A side state and load that still works at the far end of the range counts with the
entry found there. Where none fails, the entry is that far end, and the constraint bench counts
it as a miss, because no move of the edge can make the cell fail. Each pin and kind is one
ngspice process in pipe mode for each drive, which the search drives one transient at a time,
in its own folder under OUT/char/CELL/CORNER/KIND_PIN (and ``held`` below it). When ngspice gives
up on the step at a corner of the moved clock, that transient runs again with a quarter of it.

Figures
~~~~~~~

The figures below are those of the Liberty that ``make views`` wrote for this landing (its
report, printed by ``acorn-ecrl char --all``), at the 2.5 ns segment. Every entry was decided at
40 fF, except ``hold_falling``, which was decided at 1 fF.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - ``setup_rising`` typ / slow (ns)
     - ``hold_rising`` typ / slow (ns)
     - ``hold_falling`` typ / slow (ns)
   * - ecrl_buf_1
     - A
     - 0.174 / 0.267
     - 0.721 / 1.282
     - -0.559 / -0.617
   * - ecrl_buf_1
     - A_N
     - 0.225 / 0.279
     - 0.404 / 0.962
     - -0.559 / -0.617
   * - ecrl_and2_1
     - A
     - 0.423 / 0.614
     - 0.916 / 1.437
     - -0.734 / -0.793
   * - ecrl_and2_1
     - A_N
     - 0.228 / 0.283
     - 0.403 / 1.001
     - -0.559 / -0.617
   * - ecrl_and2_1
     - B
     - 0.396 / 0.543
     - 0.915 / 1.436
     - -0.676 / -0.793
   * - ecrl_and2_1
     - B_N
     - 0.229 / 0.284
     - 0.442 / 1.001
     - -0.559 / -0.617

With the whole hold judged, a setup is positive at 100 MHz. At 40 fF the reference's output is
still rising when the hold starts, so any later input delays that and fails: the entry lies
within a bisection step of where the stage before puts its edge. A pipeline therefore meets its
setup and hold at 100 MHz with 40 fF and little to spare, which the chain and gate benches show
with real stages at both corners. With longer segments the output settles before the hold and
the entries fall: over the grid, setups run from -2.69 ns (typ, 10 ns segment) to 0.61 ns (slow,
2.5 ns, ecrl_and2_1's A), ``hold_rising`` from -5.17 to 1.65 ns and ``hold_falling`` from -3.17
to -0.34 ns.

Each entry holds with the other inputs at their pipeline time or static. An ecrl_and2_1 B that
comes late but within its own setup delays Y's settling by a few more picoseconds, enough to
move A's entry by a step at typ with 40 fF (design review F3).

A ``hold_falling`` entry judges this stage's hold only. At the entry the stage may still flip
as its clock falls, while the stage after it is in its hold and open, and in a run at typ with
A_N of ecrl_buf_1 at its entry the stage after took the wrong value (design review F1, the
listed miss ``test_stage_after_holds_at_the_hold_falling_entry``). Until the timing model
settles this (plan:timing:hold_falling_next_stage), a rising input must not arrive before the
end of its stage's recovery, which a pipeline of real stages never does.

``hold_falling`` of ecrl_and2_1's A and B now binds. With B driven by a real stage, B falls in
the same hold before A_N lets go, so the stack never conducts and no rising A can upset the
stage. With B tied high it can, and the entry (-0.734 ns at typ) is set by that drive. Before
this repair the search took the driven B only and the entry was the end of its range (design
review A8 and E2).

Two levels are printed beside the entries, and no row of the specification limits them:

- The old output's peak at the setup entry. While the late input is still at 0 V, the output that
  was high in the period before rises with the clock, and the late input then pulls it down. At
  the setup entries it reaches 0.41 to 0.70 of the peak at typ and 0.42 to 0.58 at slow before
  it falls, in the evaluation, before the hold that is judged.
- The low output's peak in the recovery at the ``hold_falling`` entry. The definition judges the
  hold, so a rising input may arrive as early as the end of the hold. It then flips the stage
  while its clock falls, and the output that ended the hold low rises to 0.51 to 0.87 of the
  peak at typ and 0.27 to 0.87 at slow over the grid while the stage after is still in its hold
  (design review A7). A stage fed near its ``hold_falling`` entry must be checked with the stage
  after it, as the chain benches do.

The constraint bench (``constraints`` in signoff/ecrl.toml, benches/constraints.py) checks every
entry of every table of the corner's Liberty, all five columns, each at the segment its index
names, on the netlists that signoff supplies, at the entry and moved, both loads, every side
state and both drives, and prints ``misses``. It places the data edge by moving the stage
before, measuring where the edge landed and moving again by the difference. The edge lands a few
picoseconds off where the time steps fall differently, so the entry is tried within 0.4% of the
segment on its working side and the moved entry within as much on its failing side. An entry
that the drive cannot place is a miss. A Liberty with no setup or hold, a cell of
``library.cells`` that the Liberty or the netlist lacks, a garbled table and any ngspice failure
stop the bench with no figure. It also prints the two levels above as ``old_peak`` and
``recovery_low_peak``, and a line with its entries, tables, transients and CPU seconds.

``test_setup_of_a_against_a_separate_sweep`` compares the setup of A with a deck written apart
from the search (tests/cases/constraints/setup_a.sp), which lags the stage before in 10 ps steps at typ,
2.5 ns and 40 fF and judges each run over the hold with ngspice's own measures (the last
crossing of each band edge in the unmoved run, then the least high and most low output from
there). A works at 0.138 ns and fails at 0.128 ns there, and the Liberty's 0.174 ns lies on the
safe side within a bisection step. ``test_setup_of_a_moved_by_a_factor_of_two_is_caught`` halves
and doubles the same entry, and the bench's check finds both.

With ecrl_jkff_1 the searches cover 80 tables (40 at each corner), ecrl_jkff_1's 24 of them with
3340 transients and 2796 CPU seconds of the 3377 that its characterisation took (``make views
ONLY=ecrl_jkff_1``). The bench then checked 180 entries of 36 tables at each corner, 1930
transients and 928 CPU seconds at typ and 1894 and 905 at slow (``signoff run
signoff/ecrl.toml --only spec``). It counted 16 misses at each corner, all of them setup_rising
and hold_rising of J_N and K_N at the end of the drive's reach (ecrl_jkff_1 below).

ecrl_srff_1
-----------

The SR flip-flop is one stage with single-rail inputs. Its statetable on ``S R VCLK`` sets IQ on
S and resets it on R while VCLK is high, holds it on S = R = 0 and while VCLK is low, and gives X
on S = R = 1, which ``legal = "!(S & R)"`` keeps out. Q = IQ & VCLK and Q_N = !IQ & VCLK, as for
every stage. The characteriser writes it from the cell description, whose ``[char]`` states now
include the two holds, each with the value it keeps (``IQ = 1`` or ``IQ = 0``).

A single-rail input moves its outputs one way only. S rising from a hold of 0 sets the stage, and
S falling leaves it holding, so S to Q has a rising table and S to Q_N a falling one, and R the
reverse. Each such arc carries the two tables of its one output edge, with ``when : "VCLK"``.
The characteriser's single-rail deck holds VCLK at the peak, drives the other value, drops both
inputs to 0 so that the stage holds it, and raises the pin over one segment. Its level check
(the flipped output at 0.9 of the peak or more) is what sets the tree width (doc/cells.rst).
The Verilog model's specify line for such a path takes the one delay for both edges, since the
other never occurs.

.. list-table::
   :header-rows: 1

   * - Arc
     - Sense
     - Tables
   * - VCLK to Q and Q_N
     - positive unate
     - rise, and the single falling event
   * - S to Q, R to Q_N
     - positive unate, ``when : "VCLK"``
     - cell_rise, rise_transition
   * - S to Q_N, R to Q
     - negative unate, ``when : "VCLK"``
     - cell_fall, fall_transition

The clock decks run each rising state after a period of the other value, and each hold after a
period that stores the value it keeps. A hold rises from the residue that it kept, above the 20%
point of the slew window, so its rise is not measured; in one run with it measured (slow, 1.5 ns
segment, 1 fF, the schematic with 0.50 um trees) it rose in 0.157 ns against 0.394 ns from 0 V.
Its level, residue and falling event are measured and enter the tables as every state does.

Setup and hold of S and R are searched as for a pair, with each input driven by its own
ecrl_buf_1 one phase ahead. The other input takes the sequence that makes each of the three
periods decide the stage, so S and R move against each other: the setup of S runs after a reset
(R = 1, 0, 0 over the periods). There is no held side case, because the other input must change.

signoff starts its arcs from an operating point of the first vector. With VCLK high there, the
operating point charges the storage node through its pass gate to 0.79 V at slow, where a hold of
4 ns leaves 0.47 V, and the set that followed rose with a slew 8.7% shorter than the table (slow,
4 ns segment, 1 fF; signoff's arcs deck and the characteriser's clock deck run again with the
storage node written out). The vectors therefore open with a set, so that the first stored value that
signoff times is a reset's, which passed, and every set follows a hold of finite length.

ecrl_jkff_1
-----------

The JK flip-flop holds one state for each stage: IQ for the basic cell on VCLK1, and IQ1, IQ2 and
IQ3 for the buffers on VCLK2, VCLK3 and VCLK4. Each follows its own trees while its clock is high
and holds when neither conducts. The basic cell is set while J·Q3_N + K_N·Q3 conducts and reset
while (J_N + Q3)·(K + Q3_N) does, with Q3 = IQ3 & VCLK4 and Q3_N = !IQ3 & VCLK4, so J and K at
0/0 in VCLK1's hold leave the new value standing (design review E5). Each buffer is set by the
true output of the stage before and reset by its false one. The outputs are each state gated by
its own clock, Q1 = IQ1 & VCLK2 and so on.

The Liberty carries one statetable on ``J J_N K K_N VCLK1 VCLK2 VCLK3 VCLK4`` with the four
internal nodes ``IQ IQ1 IQ2 IQ3``. The writer builds each stage's rows from its trees, reading
another stage's output as its state and its clock, and a row of the table is a consistent
combination of one row of each stage (544 rows). Where J and K decide the basic cell alone, for
example a reset, its row leaves the other stages out, so that a model that does not know their
states yet still resets it; signoff's logic check started with three clocks high needs that.
OpenSTA and ``yosys read_liberty -lib`` read the table (the liberty check). The Verilog model
has the same four states, and ``tests/test_jkff_verilog.py`` steps it against the statetable
through every J, K and stored value at each phase, checks that J and K at 0/0 in VCLK1's hold
after a toggle leave it standing, and runs the paper's counter, four ecrl_jkff_1 and three
ecrl_and2_1 as the plan's Block table wires them, which counts 16 states in order. A copy
whose basic cell takes J·!IQ3 + !K·IQ3 while VCLK1 is high must fail there.

A stage's arcs are referred to its own clock: VCLK1 to Q and Q_N, VCLK2 to Q1 and Q1_N, and so
on, each with the rising arc and the single falling event. The characteriser runs the whole
cell on four trapezoid phases of one segment, a deck for each segment of the grid, through the
``[char] sequence`` of cells/ecrl_jkff_1/cell.toml: reset, set, hold and toggle after each
stored value, a period each, with J and K static through each period and every output loaded.
In every period after the first it measures each stage's rise where the stage was low the
period before, and for the high output its level, falling event and residue; each table takes
the slowest of these. The sequence has no toggle after a hold, and the tables miss that case.
With the sequence deck as described (ideal clocks, J and K static through each period and
changing in VCLK1's wait, every output at the table load), J = K = 1 after J = K = 0 with Q = 1
makes VCLK1 to Q_N rise with a slew longer than the table by more than 5% at typ and slow (at
the 1.5 ns segment with 1 fF and at the 2.5 ns segment with 4 fF), while a toggle after a toggle
matches the table. A counter's flip-flops toggle after a hold all the time, so the flip-flop's
VCLK1 to Q_N rising slew does not meet signoff's 5% there (design review L1). A high output
that was high the period before rises from its residue and is not timed, as for the hold states
of ecrl_srff_1. The time step grows with the segment (a fifth of a percent of it, 5 ps at
least), because the sequence at a 10 ns segment runs for 0.46 us; the tables moved by 0.05% at
most against a fixed 5 ps step.

Each clock pin's capacitance is the largest charge over swing that the clock delivers as it
rises through the same sequence with no added load, at the 2.5 ns segment, as for the other
cells. A rise that keeps the state takes about half as much (0.47 to 0.61 of it in a review run),
so a clock net that mostly holds draws less. ``test_clock_pins_of_the_flip_flop`` compares each
pin with the charge of a toggling period on a deck of its own.

The data arcs run from J, J_N, K and K_N to Q and Q_N while VCLK1 is high. J reaches the basic
cell only through J·Q3_N and J_N, and K only through K_N·Q3 and K, so the J pair decides after a
stored 0 and the K pair after a stored 1. The deck for each stored value runs two periods of four
phases at the 2.5 ns segment that leave every stage at that value (a reset, then a state that
gives it), and then keeps VCLK1 and VCLK4 at the peak while VCLK2 and VCLK3 stay low, so Q3 holds
the value. Each pair then swaps over one segment from the reset state to the set state and back,
with the other pair at each of its values, and both outputs are timed on both edges and carry
the load. The high one of Q3 and Q3_N is read at the end of every run and must still be at 0.9
of the peak. The Liberty writes these arcs with ``when : "VCLK1 & VCLK4"``. It leaves out the
stored value, since ``when`` reads input pins, so the J arcs also stand after a stored 1, where J
does nothing. ``test_data_arc_j_of_the_flip_flop`` compares J to Q and Q_N with a deck written apart
from the characteriser (tests/cases/char/jkff_data.sp), where all eight entries agree within 0.01%.

Setup and hold of J, J_N, K and K_N are to VCLK1, by the definition above, with the search
deck of the other cells run after two lead periods. The basic cell reads Q3 from the period
before the judged one (period 0), and period 0 reads it from the period before that, so the first
lead period is the sequence's first state, a reset that decides the basic cell whatever Q3 and
Q3_N hold at power-up, and the second is any state. Every stage runs on its own phase from time
0, and the inputs of the stages before take their lead values in the wait before their pulses.
The other pair is held, a static source from the wait of period 0, at each of its values. Where
no static value reaches the stored value that the pin needs, it comes from a stage and takes
another value in period 0 (for J hold_falling with K = 0, J = K = 1 in period 0 toggles the 1
of the lead to the 0 that J needs). Each pin then has one case for each value of the other pair.
Q3 and Q3_N carry the other end of the load pair from Q and Q_N: with 1 fF on Q and 40 fF on Q3, Q3_N falls
later in VCLK1's hold and keeps the tree of an early J open, which moved hold_falling of J at
slow from -2.082 to -1.906 ns (design review I3).

A late or early J_N leaves J and J_N both at 0 while the basic cell evaluates after a stored 0,
and the cell then holds the 0 that J_N sets, as K_N does after a stored 1. The value stands, but
without J_N's tree on Q the high output Q_N rises later, and at slow with a 1.5 ns segment that
leaves the band (design review K1 and K2). So setup_rising and hold_rising of J_N and K_N bind
at a few columns and work over the whole reach of the drive at the others, where the entry is
the search's end. The bench cannot move such an entry to a failing side, and it counts these
columns as misses, so ``constraint_misses`` stands on signoff/pending.

.. list-table::
   :header-rows: 1

   * - Part of the timing model
     - State
   * - clock arcs of every stage, pin capacitance, statetable, Verilog model
     - characterised; the arcs compared once by ``test_second_stage_of_the_flip_flop`` and the
       clock pins by ``test_clock_pins_of_the_flip_flop``; the sequence has no toggle after a
       hold, where VCLK1 to Q_N rises with a slew longer than the table by more than 5%
       (signoff/pending)
   * - data arcs from J, J_N, K and K_N to Q and Q_N
     - characterised; compared once by ``test_data_arc_j_of_the_flip_flop``
   * - setup and hold of J, J_N, K and K_N to VCLK1
     - searched; checked at every column by the constraint bench, which counts the entries of
       J_N and K_N at the drive's reach as misses (signoff/pending)

signoff's vectors (``python tools/vectors.py ecrl_jkff_1``) run the sequence with every quarter
split into the rise of one clock and the fall of another, and J and K drop to 0/0 in VCLK1's hold
as the stages before recover, so that a model which undoes a toggle on 0/0 fails the logic check
(design review H1). A fall step is never judged, since the
falling stage's output is left at its residue, and a rise step is judged only where no stage
holds a residue that no tree pulls down, which leaves the periods that keep the state to the
toggle bench (design review E6). The run opens with VCLK1 to VCLK3 high in a reset, as an
operating point with the feedback open, so that no stage's first rise is from rest. The logic
check passes every judged step at typ and slow. The arcs check cannot time a clock arc of this
cell: it starts an arc only from a state that a judged step reaches, and before every clock
rise some stage holds an undriven residue, so every such step is marked ``?``. That item stands
on signoff/pending as a tool row.

What signoff checks
-------------------

With data moving only while the clock is low, signoff simulates the rising arcs from VCLK and
the input capacitance, and lists the data arcs and the falling arcs from VCLK as not simulated.
It does not simulate setup and hold once ``vectors`` are given, so the constraint bench stands
in for it. The steps after a recovery are marked ``?`` and not compared, because the output then
holds its residue, and signoff says so in its notes. For ecrl_and2_1 the data step that follows
is marked as well where the new pair gives the output that was high before (11 after 11, or 00,
01 or 10 after a low Y), because no tree then discharges that output's residue before the clock
rises. Its ``vectors`` reach the four pairs in the order 11 11 00 11 01 11 10 00 01 10 11. Our
own tests stand in for what it leaves:
tests/test_char_second.py simulates the data arcs, the falling arc, the residue and the output
capacitance a second way and compares them with the typical Liberty.

The Verilog delays are the typical Liberty's entries at the 100 MHz segment and 4 fF, the
``[nominal]`` point of tech/char.toml. With them (Icarus Verilog ``-gspecify``), the crossed
ring toggles with no miss at a 2.5 ns quarter. The models carry no timing checks, since the
generator skips the setup and hold groups of the Liberty and signoff's liberty check asks for
none. The Liberty has no power or leakage groups yet. They come with the energy study.

Power-up is not judged. The run of ``vectors`` starts in a hold, and in the ring of
doc/chain.rst stage 1 ends its first hold with Y at 0.39 (typ) to 0.43 (slow) of the peak,
because nothing pulls it down while both inputs are 0 (design review T9). The Verilog model
starts IQ at 0, the value that P1 gives, and from the second period on the two agree. The
startup_periods row holds the library to a legal state by the end of period 2.

Static timing
-------------

OpenSTA reads the Liberty, but it does not yet see a stage as sequential. The data arcs and the
arcs from VCLK are combinational, so a crossed ring is six combinational loops to it, and it
times paths through all four stages. ``test_sta_sees_no_loop_in_the_crossed_ring`` keeps this
as a listed miss. How a stage must appear to STA (a latch whose enable is VCLK, with data arcs
turned off in the flow, or another form that signoff's logic check also accepts) is settled
before the block flow, and stands on signoff/pending until then.
