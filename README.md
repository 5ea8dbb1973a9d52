# acorn-ecrl

Energy-recovery cells for IHP SG13G2 that drop into sg13g2_stdcell rows. Every cell is
efficient charge recovery logic (ECRL): a cross-coupled PMOS pair whose sources sit on a
trapezoidal power clock (VCLK), and NMOS trees that pull one of two complementary outputs to
ground. Inputs and outputs are dual-rail pairs (A, A_N). The cells are double height
(7.56 um), so a cell abuts kit cells in R0 on its lower half and in MX on its upper half.
The layout is drawn by our own Python generator (gdstk) from a rule table dumped from the
kit's KLayout deck. No kit cell is copied.

| Cell | Function | Area | State |
|---|---|---|---|
| ecrl_buf_1 | Y = A, Y_N = !A on VCLK | 1.92 x 7.56 um (14.52 um2) | passes drc, abutment, lvs, pex, lef, original, logic, liberty and arcs at typ and slow, and the chain and constraint rows |
| ecrl_and2_1 | Y = A & B, Y_N = !(A & B) on VCLK | 1.92 x 7.56 um (14.52 um2) | passes drc, abutment, lvs, pex, lef, original, logic, liberty and arcs at typ and slow, and the gate and constraint rows |
| ecrl_srff_1 | SR flip-flop: set by S and reset by R while VCLK is high, Q and Q_N on VCLK | 2.88 x 7.56 um (21.77 um2) | passes drc, abutment, lvs, pex, lef, original, logic, liberty and arcs at typ and slow, and the retention, flip-flop and constraint rows |
| ecrl_jkff_1 | JK flip-flop: a basic cell on VCLK1 and buffers on VCLK2 to VCLK4, Q to Q3 | 7.20 x 7.56 um (54.43 um2) | passes drc, abutment, lvs, pex, lef, original and logic at typ and slow, and the toggle rows; the constraint bench counts 16 entries a corner of J_N and K_N as misses, signoff's liberty check asks for arcs between its stages and its arcs check cannot time a four-phase cell (signoff/pending) |

The figures come from `signoff run signoff/ecrl.toml`. What is not built or not met yet is
listed in signoff/pending.

| Against the kit | ecrl_buf_1 | sg13g2_buf_1 and sg13g2_inv_1 |
|---|---|---|
| area | 14.52 um2 for Y and Y_N | 7.26 + 5.44 = 12.70 um2 |
| delay, typ | VCLK to Y rise 0.549 ns at 4 fF and 0.743 ns at 12 fF (50% to 50%, 2.5 ns segment) | not comparable: an ECRL stage's output is valid a quarter period after its inputs |

| Against the kit | ecrl_and2_1 | sg13g2_and2_1 and sg13g2_nand2_1 |
|---|---|---|
| area | 14.52 um2 for Y and Y_N | 9.07 + 7.26 = 16.33 um2 |
| delay, typ, 4 and 12 fF | VCLK to Y rise 0.598 and 0.782 ns (50% to 50%), VCLK to Y_N rise 0.500 and 0.681 ns, falling event 0.044 and 0.097 ns on Y and 0.034 and 0.076 ns on Y_N (80% to 80%), 2.5 ns clock segment | A to X of sg13g2_and2_1 0.108 and 0.133 ns rise, 0.098 and 0.118 ns fall, at 0.097 ns input transition, read linearly from the kit's typical Liberty between its 1 and 23.4 fF columns |

The ECRL delays are the committed typical Liberty (lib/acorn_ecrl_typ_1p20V_25C.lib, written by
`make views`) at its 4 and 12 fF columns and the 2.5 ns segment (index 1.5 ns rising, 0.5 ns
falling). As for the buffer, an ECRL output is valid a quarter period after its inputs whatever
these delays are.

| Against the kit | ecrl_srff_1 | sg13g2_dlhq_1 |
|---|---|---|
| area | 21.77 um2 for Q and Q_N | 30.84 um2 |
| delay, typ, 12 fF | VCLK to Q rise 0.737 ns and VCLK to Q_N rise 0.665 ns (50% to 50%), falling event 0.093 ns on Q and 0.076 ns on Q_N (80% to 80%), 2.5 ns clock segment | not comparable: a latch on a static clock |

The ECRL delays of ecrl_srff_1 are the committed typical Liberty at its 12 fF column and the
2.5 ns segment. Its stored value held 12 of 12 periods at 10 MHz, 100 kHz, 10 kHz and 2 kHz at
the slow corner, but on fast transistors at 125 C a stored 1 was lost in its first held period at
100 kHz and below (doc/cells.rst).

| Against the kit | ecrl_jkff_1 | sg13g2_dfrbp_1 |
|---|---|---|
| area | 54.43 um2 for Q to Q3 and their complements | 52.62 um2 |
| delay, typ, 12 fF | VCLK1 to Q rise 0.780 ns and to Q_N 0.717 ns, VCLK3 to Q2 rise 0.762 ns and to Q2_N 0.687 ns (50% to 50%); falling event 0.106 ns on Q and 0.104 ns on Q2 (80% to 80%), 2.5 ns clock segment | not comparable: a flip-flop on a static clock |

The delays of ecrl_jkff_1 are the committed typical Liberty at its 12 fF column and the 2.5 ns
segment. With VCLK1 and VCLK4 at the peak after a stored 0, J to Q takes 1.295 ns rising and
1.215 ns falling there, and the setup of a rising J to VCLK1 is 0.433 ns (typ) and 0.669 ns
(slow), since J must be in before VCLK4 falls in VCLK1's hold and takes Q3_N down.

Energy against the kit is the energy study's (step 7 of the plan), not measured yet.

## Commands

| Command | What it does |
|---|---|
| `make` | installs the package in .venv, builds every cell and view under build/, and runs `signoff run signoff/ecrl.toml` |
| `make test` | the same build, then pytest and `signoff run signoff/ecrl.toml`; .ci/run calls this |
| `make drc`, `make lvs`, `make pex` | `signoff run signoff/ecrl.toml --only ...` on freshly built cells |
| `make lib` | extracts every cell with `signoff extract` and characterises it at typ and slow into build/lib, setup and hold included, printing the deck count and CPU seconds; `WORKERS=N` caps the ngspice runs at once, and `ONLY="CELL ..."` characterises those cells and takes the others from lib/ |
| `make verilog` | writes the Verilog models with delays from the typical Liberty into build/verilog |
| `make views` | copies the built LEF, Liberty and Verilog over the committed ones |
| `make rules` | dumps the kit's DRC deck into rules/sg13g2.toml |
| `make pictures` | a PNG of each cell under build/pictures, drawn by KLayout |

`acorn-ecrl build CELL --out DIR` writes the GDS, LEF and Verilog model of a cell and copies its
schematic beside them; the model takes its delays from the committed typical Liberty, and the
command says so where that Liberty has no such cell yet. `acorn-ecrl build --all` builds every
cell under cells/. `acorn-ecrl char --all --out DIR --extracted FOLDER --lef FOLDER` writes the
Liberty under DIR/lib from the netlists in FOLDER, with its run folders under DIR/char, and
`--base lib` takes the cells not named from the Liberty files there. `acorn-ecrl verilog --all
--liberty LIB` writes the Verilog models. `tools/settling.py` prints how a constraint's
settling time moves with the data edge (doc/timing_model.rst), and `tools/widths.py` characterises a cell with
device widths edited in its extracted netlist, for a sizing sweep (doc/cells.rst), and `tools/vectors.py` writes
the signoff vectors of a cell of several stages (doc/timing_model.rst).

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 with gdstk, numpy and pytest (from PyPI) | the generator, views, characteriser and tests |
| ngspice with OSDI (45 here) | the characteriser and the benches |
| Icarus Verilog | the Verilog model tests (.ci/run installs it from Debian's packages) |
| OpenSTA (`sta`) | a test of how static timing reads the Liberty |
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, logic, Liberty, arcs and the specification |
| the IHP SG13G2 kit under $PDK_ROOT | rule deck, device models, kit cells |
| KLayout (Python module in $PYTHON_EXE) | `make pictures` only |

`signoff` is a tool the project needs and does not contain. Only a run whose last line
reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on
signoff/pending with its reason. Every package the project names is served, so none stands
in for another.

## Layout

| Path | Contents |
|---|---|
| acorn_ecrl/ | the package and the `acorn-ecrl` command (rules, layout, views, char) |
| cells/NAME/ | hand-written schematic (CDL), port and stage description, layout script |
| rules/sg13g2.toml, tech/template.toml, tech/char.toml | the dumped rule table, the cell template, the characterisation grid and thresholds |
| lef/, lib/, verilog/ | committed views, generated; signoff compares them with fresh builds |
| signoff/ | configuration, the locked specification (ecrl.limits.toml) and the pending list |
| tests/ | pytest cases; tests/cases/ holds our own inputs, tests/faults/ the planted faults |
| benches/ | the project's own SPICE benches and their post scripts (the chain of phases, the gate bench, the retention and flip-flop benches of ecrl_srff_1, the toggle bench of ecrl_jkff_1, the constraint bench) |
| doc/ | the template and cells (cells.rst, with the sizing and storage of ecrl_srff_1), the timing model (timing_model.rst), the chain benches (chain.rst), the gate bench and stack width of ecrl_and2_1 (gate.rst) and the design review table (design_review.rst) |

signoff/ecrl.limits.toml is the locked specification: it must equal the master copy, and
signoff's lock check compares the two on every run where the master is present.
