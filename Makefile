# acorn-ecrl: `make` builds and signs off everything, `make test` runs the tests and signoff
PYTHON ?= python3
PYTHON_EXE ?= python3
VENV ?= .venv
BIN = $(VENV)/bin
SIGNOFF = signoff run signoff/ecrl.toml
# signoff copies the project for its faults, so the copy's own sources must be the ones that run
ACORN = PYTHONPATH=$(CURDIR) $(BIN)/python -m acorn_ecrl.cli
CELLS := $(notdir $(patsubst %/layout.py,%,$(wildcard cells/*/layout.py)))
TYPICAL = build/lib/acorn_ecrl_typ_1p20V_25C.lib
# ngspice runs at once for `make lib` (default the number of cores)
WORKERS ?=
# `make views ONLY=ecrl_buf_1` characterises the cells named and takes the others from lib/
ONLY ?=
# the shell's default kit is another one
export PDK := ihp-sg13g2

.PHONY: all install cells extracted lib verilog views rules drc lvs pex pictures test

all: install verilog
	$(SIGNOFF)

install: $(BIN)/pytest

$(BIN)/pytest: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q -e ".[test]"
	touch $@

cells: install
	$(ACORN) build --all --out build
	mkdir -p build/rules
	$(ACORN) rules dump > build/rules/sg13g2.toml

# the netlists that signoff simulates are the ones we characterise
extracted: cells
	for cell in $(CELLS); do signoff extract signoff/ecrl.toml $$cell || exit 1; done

lib: extracted
	$(ACORN) char $(if $(ONLY),$(ONLY) --base lib,--all) --out build --extracted build/extracted --lef build/lef \
		$(if $(WORKERS),--workers $(WORKERS))

verilog: lib
	$(ACORN) verilog --all --liberty $(TYPICAL) --out build

# copy freshly built views over the committed ones
views: verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

rules: install
	$(ACORN) rules dump > rules/sg13g2.toml

drc: cells
	$(SIGNOFF) --only drc,abutment

lvs: cells
	$(SIGNOFF) --only lvs

pex: cells
	$(SIGNOFF) --only pex

pictures: cells
	$(PYTHON_EXE) tools/picture.py build/gds build/pictures

test: install verilog
	PYTHONPATH=$(CURDIR) $(BIN)/pytest -q
	$(SIGNOFF)
