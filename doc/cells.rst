Cells and their template
========================

Every acorn-ecrl cell is two sg13g2_stdcell rows tall, so that it sits in a row of kit
cells and abuts them on both halves. The numbers that two cells, the LEF writer and the
block flow must agree on live in ``tech/template.toml``. The layout scripts read them from
there and take every rule value from ``rules/sg13g2.toml`` by its name.

Rule table
----------

``rules/sg13g2.toml`` is written by ``acorn-ecrl rules dump`` from the kit's KLayout deck and
holds every width, space, enclosure, extension and area rule: its name, value, bound, text and
the deck file and line of its output. A bound is ``min``, ``max``, or ``exact`` for a size that
the deck checks both ways (Cnt.a, V1.a, V2.a, CntB.a). A rule that holds only beside wide lines
or in large arrays carries its ``conditions`` (``width`` and ``parallel_run`` in um, ``array``
in rows), read from the deck's ``_w``, ``_cr`` and ``_nr`` values or from the rule's text. The
0.44 um rails meet M1.e's width, so Metal1 that runs beside a rail for more than 1 um keeps
0.22 um from it, and shorter pieces keep M1.b. The dump stops on a rule of these kinds whose
value it cannot read; rules of other kinds (angles, counts, forbidden layers) are left out.

Template
--------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Height
     - 7.56 um, two kit rows of 3.78 um
   * - Site
     - EcrlSite, 0.48 x 7.56 um, SYMMETRY X, CLASS CORE (``lef/acorn_ecrl_site.lef``)
   * - Width
     - a multiple of 0.48 um
   * - Rails
     - Metal1, 0.44 um: VSS centred on y = 0 and y = 7.56, VDD on y = 3.78
   * - NWell
     - one band from y = 1.75 to 5.81, 0.24 um past both cell sides
   * - pSD over the PMOS rows
     - y = 1.76 to 3.60, and mirrored, 3.96 to 5.80
   * - Ties
     - substrate tie (Activ in pSD, 0.30 um tall) under both VSS rails, well tie (Activ in
       NWell, 0.30 um tall) under VDD, contacts every 0.48 um from x = 0.24
   * - Signal pins
     - Metal1, each covering a vertical track at x = n x 0.48 um inside the cell
   * - Power-clock pins
     - Metal3 on tracks 7, 11, 6 and 12 of the 0.42 um grid (VCLK1 to VCLK4), the first
       for a single-phase cell, stopping half the Metal3 space (0.105 um) short of both sides
   * - Rail bands
     - no Via1 to Metal5 within 0.46 um of a rail's centre line, across the whole width

The lower half is a kit row in R0: its VSS rail, substrate tie, NWell edge and pSD edges are
where sg13g2_inv_1 has them. The upper half is the same row in MX. A cell must therefore stand
on a row whose bottom rail is VSS. Placed on a row with VDD at the bottom, its NWell band
would face the kit cells' substrate, and its rails would short VDD to VSS. The OpenROAD
floorplan starts every EcrlSite row on a VSS rail and alternates R0 and MX, so every cell
must also be right in MX, which the symmetric rails allow.

Tracks
------

Signal pins are on Metal1 and each one covers an x track at n x 0.48 um, where the kit
platform's vertical Metal2 tracks lie, so the router can drop a Via1 on the track.

The power clocks are on Metal3 on the 0.42 um grid, which the block flow makes for itself
because the kit platform's Metal3 tracks are on 0.48 um. Tracks 7 and 6 (y = 2.94 and 2.52)
are in the lower half and tracks 11 and 12 (y = 4.62 and 5.04) in the upper half. 7.56 um is
18 tracks, so a cell in MX keeps its pins on the grid, but tracks 7 and 11 swap, and so do 6
and 12. A cell in MX therefore has VCLK on the track that a cell in R0 uses for another
phase. This is allowed because the block connects power-clock pins by name, and the flow
must never assume a phase from a track.

VCLK is the cell's supply as much as its clock: in the schematic it is bidirectional,
because the PMOS pair returns the output charge to it when it falls. The LEF gives it
``DIRECTION INPUT`` and ``USE CLOCK``. Liberty will time every output from it, so it is an
input there too. The block flow routes it as an ordinary net on Metal2 to Metal5, which a
POWER pin would not allow.

Rail bands
----------

A power grid drops via stacks from its straps onto the rails wherever a strap crosses them.
The kit platform's grid goes from the Metal1 rails straight up to TopMetal1 stripes 2.2 um
wide, and a Metal4 strap lands a Via1 pad 0.29 um tall on the rail. Such a stack can land at
any x. The kit cells use only Metal1, so they never meet it, but in a routed probe with
eight ecrl_buf_1 under Metal4 straps, a stack's Metal2 pad shorted VDD onto the cell's own
Metal2, where Y and VCLK crossed the VDD rail, and its Metal3 pad came 0.175 um from the VCLK
bar (M3.b is 0.21 um). Neither the router nor the kit's DRC deck reported it.

Every cell therefore keeps Via1 to Metal5 out of three bands, y = -0.46 to 0.46, 3.32 to
4.24 and 7.10 to 8.02, across its whole width. The canvas refuses such a shape when it is
drawn, so a cell script that breaks the rule does not build, and a test checks every built
cell. A connection between the halves passes under the VDD rail below Metal1, through a gap
in the well-tie Activ. Any net may cross in GatPoly. Only a power clock that feeds PMOS sources
may cross in P+ Activ, covered by pSD by pSD.c and inside the NWell, because any part of it
left without pSD would be N+ and its silicide would short the clock to the well. A test checks
every cell for both.

ecrl_buf_1
----------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Where
   * - A
     - input
     - Metal1
     - lower half, x = 0.96 and 1.44 tracks
   * - A_N
     - input
     - Metal1
     - upper half, x = 0.96 and 0.48 tracks
   * - Y_N
     - output
     - Metal1
     - lower half, x = 0.48 track
   * - Y
     - output
     - Metal1
     - upper half, x = 1.44 track
   * - VCLK
     - input, USE CLOCK
     - Metal3
     - track 7 (y = 2.94)
   * - VDD, VSS
     - power, ground
     - Metal1
     - rails

The Y_N side (N1 and P1) is in the lower half. The Y side (N2 and P2) is the same drawing
turned by 180 degrees about the cell centre, so the cell is 1.92 um wide (14.52 um2) and has
no metal above Metal1 near a rail. Three things cross under the VDD rail, through one gap
in the well tie from x = 0.54 to 1.38:

- the PMOS source column, as a P+ Activ strip 0.30 um wide on the cell centre, covered by
  pSD, which carries VCLK from P1's source contact to P2's source, which has none;
- P1's gate in GatPoly, contacted in the upper half by Y;
- P2's gate in GatPoly, contacted in the lower half by Y_N.

Each gate passes the source diffusion at exactly Gat.d (0.07 um), which sets the 0.285 um
pitch between the gate and source columns. VCLK reaches its Metal3 pin through one stack of
Via1, Metal2 and Via2 on P1's source contact, below the VDD band. A VCLK crossing in GatPoly
would need a poly contact of its own beside the PMOS rows, which Cnt.e and M1.b keep out of the
0.33 um between the PMOS row and the well tie. We estimated one more site (2.40 um, 25% more
area) for it, and did not draw it.

The P+ crossing adds about 0.3 fF of junction to VCLK, and its diode to the NWell conducts
if VCLK rises above VDD. The cell therefore needs VDD up before any power clock leaves 0 V,
and a clock peak no higher than VDD. The data pads reach a second track each (A to 1.44, A_N
to 0.48), because the VCLK Metal2 keeps Metal2 from leaving A upward on the 0.96 track.

.. list-table::
   :header-rows: 1

   * - Device
     - Net (D G S B)
     - W / L (um)
   * - P1
     - Y_N Y VCLK VDD
     - 0.50 / 0.13
   * - P2
     - Y Y_N VCLK VDD
     - 0.40 / 0.13
   * - N1
     - Y_N A VSS VSS
     - 0.90 / 0.13
   * - N2
     - Y A_N VSS VSS
     - 0.90 / 0.13

P1 is wider than P2, so that a stage whose nodes all start at 0 V with both inputs low
settles to Y = 0, Y_N = 1. The widths were set at the slow corner with 40 fF on the output
and the shortest segment of the grid (1.5 ns), where an output has the least time to reach
its level. The run edited the device widths of the extracted netlist (the wiring capacitance
of the drawn cell kept) and ran the characteriser's held clock deck at that point, then the
chain bench of doc/chain.rst without load.

.. list-table::
   :header-rows: 1

   * - P1 / P2 / N (um)
     - Y at end of hold
     - VCLK to Y rise (ps)
     - Y residue
     - chain low_frac
   * - 0.50 / 0.40 / 0.90
     - 0.985
     - 1055
     - 0.641
     - 0.045
   * - 0.40 / 0.30 / 0.90
     - 0.935
     - 1242
     - 0.674
     -
   * - 0.50 / 0.30 / 0.90
     - 0.931
     - 1259
     - 0.673
     -
   * - 0.60 / 0.50 / 0.90
     - 0.997
     - 941
     - 0.614
     -
   * - 0.50 / 0.40 / 0.60
     - 0.984
     - 1077
     - 0.640
     - 0.061
   * - 0.50 / 0.40 / 0.45
     - 0.982
     - 1108
     - 0.640
     - 0.068

Levels and residues are shares of the peak. We keep P1 at 0.50 um and P2 at 0.40 um. A
0.30 um P2 still passes 0.9, but its residue comes within 0.03 of the 70% fall threshold
that the single falling event needs, and the weaker PMOS is the one the crossed ring and
loaded_high judge. Wider PMOS gain little level and load the other output's gate. The NMOS
hardly changes the high level, since it only has to hold the other output low, but the
highest low output of the chain rises from 0.045 to 0.068 of the peak as N narrows from 0.90
to 0.45 um. We keep 0.90 um for that margin. A narrower N would cut the input capacitance
(1.45 fF at slow) that the stage before must charge, which is the energy study's question.
The generator builds the
cell for NMOS widths from 0.30 to 0.96 um. Above 0.96 um the NMOS Activ would come within
NW.d of the NWell, and the generator stops with an error that names the rule.

ecrl_and2_1
-----------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Where
   * - A, B
     - input
     - Metal1
     - upper half, x = 0.48 and 0.96 tracks, A below B
   * - A_N
     - input
     - Metal1
     - lower half, x = 0.48 track
   * - B_N
     - input
     - Metal1
     - lower half, x = 1.44 track
   * - Y
     - output
     - Metal1
     - lower half, x = 0.96 track
   * - Y_N
     - output
     - Metal1
     - upper half, x = 1.44 track
   * - VCLK
     - input, USE CLOCK
     - Metal3
     - track 7 (y = 2.94)
   * - VDD, VSS
     - power, ground
     - Metal1
     - rails

The cell keeps the PMOS columns of ecrl_buf_1: the shared source on the cell centre, both
gates crossing under the VDD rail in the same gap of the well tie, and the VCLK stack on the
lower PMOS source. It fits the same 1.92 um (14.52 um2), because each half only adds a gate
to its NMOS row.

The Y side is in the lower half, where the power-clock tap takes room under the PMOS row. N3
(A_N) and N4 (B_N) share the Y contact on the cell centre, each Cnt.f from it, and each has a
VSS contact at its outer end. Their pads sit either side of the Y pin, one M1.b from it, so
both fit at one height. The Y_N side is turned by 180 degrees into the upper half. N1 (A) and
N2 (B) share their diffusion with no contact between them, so their gates are Gat.b (0.18 um)
apart, and a pad over one gate would come too close to the other. B's pad therefore starts
where A's gate leaves Gat.b, and A's pad sits one pad pitch higher, between Y_N and the other
half's gate contact. That contact is moved right by a short GatPoly jog, so that it keeps
Gat.b from A's pad and the cross wire fits under P1 (2.49 um against 2.58 um of room in local
coordinates). A and B share the 0.96 track, so both pads reach the 0.48 track as well.

.. list-table::
   :header-rows: 1

   * - Device
     - Net (D G S B)
     - W / L (um)
   * - P1
     - Y_N Y VCLK VDD
     - 0.50 / 0.13
   * - P2
     - Y Y_N VCLK VDD
     - 0.40 / 0.13
   * - N1
     - Y_N A STACK VSS
     - 0.75 / 0.13
   * - N2
     - STACK B VSS VSS
     - 0.75 / 0.13
   * - N3
     - Y A_N VSS VSS
     - 0.90 / 0.13
   * - N4
     - Y B_N VSS VSS
     - 0.90 / 0.13

The PMOS pair is that of ecrl_buf_1, for the same reasons. P1 wider than P2 decides the
power-up only while the two outputs carry similar loads: with 1 fF on Y and 40 fF on Y_N the
cell settles to Y = 1 at typ and slow, and a block then needs its first legal pair to set it
(design review A2).

The series stack carries the sizing question, because its gates are the load of the stage
before. The levels alone would let it be narrow. On the schematic the gate bench
(doc/gate.rst) at the slow corner with 40 fF on both outputs holds both levels from 0.30 um up,
and on the extracted cell a 0.45 um stack gave a lowest high of 0.9989 and a highest low of
0.020. What binds it is the data arc. While VCLK is high the stage is open, and a pair that
swaps then must pull Y_N down through both NMOS against P1, whose gate (Y) is at 0 V. The
characteriser's data deck to Y at slow, with the stack width edited in the extracted netlist
(wiring kept), ends the swap at these levels, the lowest over the grid:

.. list-table::
   :header-rows: 1

   * - N1 = N2 (um)
     - Y after a swap, share of the peak
   * - 0.45
     - 0.001 (the stage does not flip)
   * - 0.60
     - 0.896
   * - 0.65
     - 0.975
   * - 0.70
     - 0.991
   * - 0.75
     - 0.995
   * - 0.90
     - 0.999

We draw 0.75 um, one step past the knee, so that mismatch has room before the 0.9 check. The
generator draws the stack up to 0.95 um, and stops when the cross wire no longer fits under P1.
It refuses N1 and N2 of different widths, since they share one diffusion, and P1 no wider than
P2. As A_N and B_N drop together in the hold, Y is kicked to -0.19 of the peak at slow and
-0.23 at typ (a review run with the 0.90 um stack), against -0.12 for ecrl_buf_1. That kick
leaks away over a long wait, which is why the rising arcs are also run after one
(doc/timing_model.rst).

.. list-table::
   :header-rows: 1

   * - Against the kit (typ)
     - ecrl_and2_1
     - sg13g2_and2_1 and sg13g2_nand2_1
   * - area
     - 14.52 um2 for Y and Y_N
     - 9.07 + 7.26 = 16.33 um2

ecrl_srff_1
-----------

The SR flip-flop of Ng and Lau ("ECRL-based low power flip-flop design", section 3.1). P1 and P2
are the buffer's cross-coupled pair. The tree on Q_N is N1 (S) in parallel with N2, whose gate
SQ holds the stored Q, and the tree on Q is N3 (R) in parallel with N4 on SQN. N5 and N6 pass Q
and Q_N to SQ and SQN while VCLK is high. While VCLK is low the stored value sits as charge on
SQ or SQN, so S = R = 0 holds it. S and R are single-rail, and S = R = 1 is not allowed.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Where
   * - S
     - input
     - Metal1
     - lower half, x = 0.96 track
   * - R
     - input
     - Metal1
     - upper half, x = 1.92 track
   * - Q
     - output
     - Metal1
     - upper half, x = 2.40 track
   * - Q_N
     - output
     - Metal1
     - lower half, x = 0.48 track
   * - VCLK
     - input, USE CLOCK
     - Metal3
     - track 7 (y = 2.94)
   * - VDD, VSS
     - power, ground
     - Metal1
     - rails

The lower half is the Q_N side (P1 with the VCLK tap, N1, N2 and the pass gate N6), and the
upper half is the Q side (P2, N3, N4 and N5), turned by 180 degrees as in ecrl_buf_1, with the
buffer's PMOS columns and cross wires. Each half's three NMOS share one row whose widths step
from device to device, because NW.d keeps every NMOS below y = 1.44 um and the trees may need
up to 0.90 um. The storage gate at the row's left end (N2 or N4) runs on in GatPoly under the
VDD rail, through a second gap in the well tie, to the other half's pass gate, where it is
contacted beside that gate's source. Each pass gate's pad takes VCLK by a Metal1 strap of its
own from its half's PMOS source. The cell is 6 sites, 2.88 x 7.56 um (21.77 um2). At 5 sites
the row, N6's stepped pitches and the S pad's Gat.b and M1.b clearances need 1.67 um between
the storage lines, where 1.38 um is left.

.. list-table::
   :header-rows: 1

   * - Device
     - Net (D G S B)
     - W / L (um)
   * - P1
     - Q_N Q VCLK VDD
     - 0.50 / 0.13
   * - P2
     - Q Q_N VCLK VDD
     - 0.40 / 0.13
   * - N1
     - Q_N S VSS VSS
     - 0.40 / 0.13
   * - N2
     - Q_N SQ VSS VSS
     - 0.40 / 0.13
   * - N3
     - Q R VSS VSS
     - 0.40 / 0.13
   * - N4
     - Q SQN VSS VSS
     - 0.40 / 0.13
   * - N5
     - Q VCLK SQ VSS
     - 0.15 / 0.13
   * - N6
     - Q_N VCLK SQN VSS
     - 0.15 / 0.13

The tree width is bound by the single-rail data arc, as the and2's stack is by its data arc.
While VCLK is high the stage is open, and an S that rises from a hold of 0 must pull Q_N down
through N1 against P1 fully on, while N4, whose gate SQN still follows Q_N through N6, holds Q
low. The levels in the hold, and every constraint reference at slow with 40 fF, pass from 0.35
um up. The characteriser's single-rail deck to Q at slow, on the extracted cell with N1 to N4
edited together (``tools/widths.py ecrl_srff_1 N1,N2,N3,N4 0.3 0.35 0.4 0.45 0.5``), ends the
flip at these levels, the lowest over the grid:

.. list-table::
   :header-rows: 1

   * - N1 to N4 (um)
     - Q after S rises, share of the peak
   * - 0.30
     - 0.277 (the stage does not flip at 1.5 ns and 40 fF)
   * - 0.35
     - 0.921
   * - 0.40
     - 0.987
   * - 0.45
     - 0.995
   * - 0.50
     - 0.998

We draw 0.40 um, one step past the knee. A review run of the schematic with 0.15 um found Q_N at
0.12 of the peak 0.1 ns into the hold at slow with a 1.5 ns segment (design review E3); at 0.40
um every reference of the constraint searches settles. N5 and N6 stay at 0.15/0.13 um, since a
wider N5 leaves SQ lower at the end of the wait, and P1 and P2 stay at 0.50 and 0.40 um, the
buffer's, because at 0.30 and 0.22 um Q reached 0.094 of the peak in the first period (the
schematic probe behind the plan's SR flip-flop paragraph). The generator
draws N1 to N4 from 0.15 to 0.90 um and N5 and N6 up to 0.30 um at 6 sites, and refuses P1 no
wider than P2.

Storage and its faults
~~~~~~~~~~~~~~~~~~~~~~

The retention row (srff_held_periods) holds the cell at 10 MHz with 40 fF on each output for 12
periods of S = R = 0 after a set and after a reset, and counts the periods that read the stored
value at full levels. With 40 fF that row cannot see the storage. With the gate of N5 tied to
VSS on the schematic, the stored 1 still lasts 12 periods at slow, on Q's residue and P2's head
start, as the plan's probe found. Unloaded, the same bench loses it in the first hold, because
nothing then holds Q_N down while Q rises (``test_pass_gate_on_vss_is_seen_only_unloaded``).
Our own row srff_held_unloaded runs the bench with no added load and holds the cell to 8
periods there too. A stored 0 leans on SQN in the same way: in a review run with N6's gate on
VSS instead, the unloaded bench lost it in the first hold (design review G5).

The wider P1 decides power-up only while both outputs carry similar loads. With S = R = 0 from
power-up and a little more load on Q_N than on Q (0 against 2 fF, or a block's four inputs with
3 against 7 fF of wire), a review run found the cell at Q = 1 at typ and slow, which the holds
then keep (design review G1). The Verilog model therefore starts unknown, and a block must set or
reset the flip-flop before it reads Q.

At slow the extracted cell held both values for all 12 periods at 10 MHz, 100 kHz, 10 kHz and
2 kHz, loaded and unloaded (``signoff sim signoff/ecrl.toml srff_retention --corner slow --at
period=100n,10u,100u,500u``). Slow is not the worst corner for storage. On fast transistors at
125 C, at 1.08 and at 1.32 V, a stored 1 was lost in its first held period at 100 kHz, 10 kHz
and 2 kHz, while at 10 MHz it held. Fast silicon, hot, thus loses a stored 1 at 100 kHz and
below (design review L1). Neither corner of the specification is fast, and the plan's fast
corner (ff, 1.32 V, -40 C) is cold.

The fault that cuts N5's gate from VCLK in the layout (tests/faults/srff_n5_gate_cut.patch) is
LVS's alone. It leaves the gate on a net of its own, and ``signoff extract`` refuses a layout
that does not match its schematic, so no bench runs on it. The tied gate above is a netlist
edit, not this fault. The fault that exchanges the S and R gates fails lvs as well.

ecrl_jkff_1
-----------

The JK flip-flop of Ng and Lau ("ECRL-based low power flip-flop design", section 3.2): a basic
cell on VCLK1 and three buffers on VCLK2, VCLK3 and VCLK4 in one cell. The basic cell's tree on
Q_N is J in series with Q3_N, in parallel with K_N in series with Q3, and its tree on Q is J_N
parallel to Q3, in series with K parallel to Q3_N, so Q takes J·!Q3 + !K·Q3. The buffers give
Q1, Q2 and Q3, and Q3 and Q3_N run back into the basic cell. The pins VCLK1 to VCLK4 are the
cell's own phases, so an instance may take any rotation of the block's clocks.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Where
   * - J, K_N
     - input
     - Metal1
     - lower half, basic cell
   * - J_N, K
     - input
     - Metal1
     - upper half, basic cell
   * - Q_N, Q1, Q2_N, Q3
     - output
     - Metal1
     - lower half
   * - Q, Q1_N, Q2, Q3_N
     - output
     - Metal1
     - upper half
   * - VCLK1, VCLK2, VCLK3, VCLK4
     - input, USE CLOCK
     - Metal3
     - tracks 7, 11, 6 and 12 (y = 2.94, 4.62, 2.52 and 5.04)
   * - VDD, VSS
     - power, ground
     - Metal1
     - rails

The basic cell is at the left: P1 with the VCLK1 tap and the Q_N tree below VDD, P2 and the Q
tree above it. Right of P1 and P2, two GatPoly lines cross VDD, Q3 carrying the gates of N4 and
N6 and Q3_N those of N2 and N8. The three buffers follow on ecrl_buf_1's PMOS columns with shared
rails and wells, and the VCLK2 and VCLK4 stages are turned about their own centres so that each
tap sits in its clock's half. Every output then runs to the next stage's input in its own half,
with no GatPoly crossing of the rail (design review B9), and the cell has 14 crossings in all.
Q3 and Q3_N run back in GatPoly between the buffers' pads and cross wires, and Q3 takes one
short Metal1 hop over the Q3_N line. Nothing is on Metal2 but the four clock taps.

The cell is 15 sites, 7.20 x 7.56 um (54.43 um2), against 52.62 um2 for sg13g2_dfrbp_1. The
buffers sit at a pitch of 1.215 um, set by M1.b between one buffer's cross-wire contact and the
next one's drain column, and only the last buffer's output lies on a track; the others take a
Via1 landing on their own output wires, which cross a track. The basic cell needs 2.95 um from
its PMOS centre to the first buffer, because the Q3 line keeps Gat.d from P2's Activ. The cell
needs 7.035 um of its 7.20. Fourteen sites would need 0.315 um more; sharing the end column of
the Q_N tree with the first buffer's VSS column would give about 0.5 um, but J's pad and the Q3
hop then run into that buffer's pad and drain column, and that was not drawn.

.. list-table::
   :header-rows: 1

   * - Device
     - Net (D G S B)
     - W / L (um)
   * - P1, P2
     - Q_N Q VCLK1 VDD, Q Q_N VCLK1 VDD
     - 0.50, 0.40 / 0.13
   * - N1, N2
     - Q_N J SJ VSS, SJ Q3_N VSS VSS
     - 0.75 / 0.13
   * - N3, N4
     - Q_N K_N SK VSS, SK Q3 VSS VSS
     - 0.75 / 0.13
   * - N5, N6
     - Q J_N RM VSS, Q Q3 RM VSS
     - 0.75 / 0.13
   * - N7, N8
     - RM K VSS VSS, RM Q3_N VSS VSS
     - 0.75 / 0.13
   * - Q1P1, Q1P2, Q1N1, Q1N2
     - the buffer on VCLK2, Q to Q1
     - 0.50, 0.40, 0.90, 0.90 / 0.13
   * - Q2P1 to Q2N2, Q3P1 to Q3N2
     - the buffers on VCLK3 and VCLK4
     - as Q1

The trees take the and2's stack width of 0.75 um, since each conducting path has two devices in
series and the stage is open while VCLK1 is high, and the buffers are ecrl_buf_1's. No sizing
sweep has been run on this cell yet.

The wider P1 decides the basic cell's power-up only while no tree is half on. With J = K tied
high, as the counter's first flip-flop is, a review run at slow found the cell alone at Q = 1,
and with 2 fF at 0.53 and 0.81 of the peak, undecided, while at typ it came up at 0 (design
review H2). The Verilog model starts at 0, so a block's bench counts from its first whole
period. A P2 of 0.30 um fixed the power-up in that run but left Q at 0.873 of the peak at slow
with a 1.5 ns segment and 40 fF, so the sizes stay. The generator accepts P1 0.35 to 0.50, P2 0.30 to 0.45,
N1 to N4 0.30 to 0.90 (equal, since they share one diffusion), N5 to N8 0.60 to 0.80 (one
width), buffer P1 0.35 to 0.60, buffer P2 0.30 to 0.55 and buffer NMOS 0.30 to 0.90 um, and
refuses any P1 no wider than its P2. Q3 and Q3_N carry about 2.5 and 2.3 fF of wiring in the
extracted netlist, twice the other outputs, because of their GatPoly return lines; pex extracts
capacitance only, so their resistance is not in the netlist.
