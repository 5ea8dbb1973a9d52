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
| ecrl_buf_1 | Y = A, Y_N = !A on VCLK | 1.92 x 7.56 um (14.52 um2) | drawn, clean in drc, abutment, lvs, pex, lef and original; no Liberty yet |

The figures come from `signoff run signoff/ecrl.toml`. What is not built or not met yet is
listed in signoff/pending.

## Commands

| Command | What it does |
|---|---|
| `make` | installs the package in .venv, builds every cell and view under build/, and runs `signoff run signoff/ecrl.toml` |
| `make test` | the same build, then pytest and `signoff run signoff/ecrl.toml`; .ci/run calls this |
| `make drc`, `make lvs`, `make pex` | `signoff run signoff/ecrl.toml --only ...` on freshly built cells |
| `make views` | copies the built LEF and Verilog over the committed ones |
| `make rules` | dumps the kit's DRC deck into rules/sg13g2.toml |
| `make pictures` | a PNG of each cell under build/pictures, drawn by KLayout |

`acorn-ecrl build CELL --out build` writes the GDS, LEF and Verilog of a cell and copies
its schematic beside them; `acorn-ecrl build --all` builds every cell under cells/.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 with gdstk, numpy and pytest (from PyPI) | the generator, views and tests |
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
| acorn_ecrl/ | the package and the `acorn-ecrl` command (rules, layout, views) |
| cells/NAME/ | hand-written schematic (CDL), port and stage description, layout script |
| rules/sg13g2.toml, tech/template.toml | the dumped rule table and the cell template |
| lef/, verilog/ | committed views, generated; signoff compares them with fresh builds |
| signoff/ | configuration, the locked specification (ecrl.limits.toml) and the pending list |
| tests/ | pytest cases; tests/cases/ holds our own inputs, tests/faults/ the planted faults |
| benches/ | the project's own SPICE benches and their post script (the chain of phases) |
| doc/ | the template (cells.rst), the chain benches (chain.rst) and the design review table (design_review.rst) |

signoff/ecrl.limits.toml is the locked specification: it must equal the master copy, and
signoff's lock check compares the two on every run where the master is present.
