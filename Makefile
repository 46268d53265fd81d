# napto: make targets a designer can guess.
#   make all        set up .venv, characterise apf at tt/ss/ff, write docs/datasheet/apf.md
#   make test       the test suite (what CI runs)
#   make check      spec table at tt, ss, ff (full benches)   CORNERS=... to change
#   make check-full the full corner set (process, R/C, temperature, supply) of apf (schematic and
#                   extracted) and osc, and the agreement of both views at tt, ss, ff; writes the
#                   committed reports docs/reports/*_full.json that napto unmet reads
#   make unmet      the one list of figures not met and items not built (napto unmet)
#   make ledger     add every row met now (this run's results in build/, the committed full
#                   reports) to the ledger blocks/<block>/met.yaml that CI's gate holds; never removes
#   make fit        napto fit at CORNER (default tt)
#   make netlist    regenerate blocks/apf/apf.spice from the xschem schematic
#   make gds        the apf layout (Magic script blocks/apf/layout/apf.tcl) -> build/layout/apf/apf.gds
#   make drc        Magic drc(full) and KLayout sky130A_mr.drc (FEOL, BEOL, off-grid): counts per rule
#   make lvs        netgen (kit setup): extracted layout against the schematic netlist
#   make lef        the LEF view (Magic lef.tcl, pins at the port labels, obstructions) -> build/layout/apf/apf.lef,
#                   checked against the GDS by KLayout (lef_check.py: size, pins, layers, places, obstructions)
#   make pex        extracted R+C netlist, then `napto check --view pex` at tt, ss, ff
#   make agree      model and Verilog-A (section, oscillator) against the schematic; agree-pex: extracted
#   make clean      remove build/
PY      ?= python3
export PDK_ROOT ?= /opt/pdk
VENV    := .venv
NAPTO   := $(VENV)/bin/napto
CORNER  ?= tt
CORNERS ?= tt,ss,ff
STAMP   := $(VENV)/.installed

.PHONY: all setup test check check-short check-full fit datasheet netlist clean

all: setup gds drc lvs lef pex datasheet

$(STAMP): pyproject.toml
	$(PY) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

setup: $(STAMP)

test: setup
	$(VENV)/bin/python -m pytest -q

check: setup
	$(NAPTO) check --block apf --corners $(CORNERS)

check-short: setup
	$(NAPTO) check --block apf --corners $(CORNERS) --short

check-full: setup
	$(NAPTO) layout gds
	$(NAPTO) layout pex
	-$(NAPTO) check --block apf --full
	-$(NAPTO) check --block apf --full --view pex
	-$(NAPTO) check --block osc --full
	-$(NAPTO) agree --view sch
	-$(NAPTO) agree --view pex

.PHONY: unmet ledger
unmet: setup
	$(NAPTO) unmet

ledger: setup
	$(NAPTO) unmet --add-met

fit: setup
	$(NAPTO) fit --corner $(CORNER) --vc 0.45:0.9:19

datasheet: setup
	$(NAPTO) datasheet --block apf --corners $(CORNERS)

netlist:
	$(MAKE) -C blocks/apf netlist

clean:
	rm -rf build

.PHONY: bench-engine size
bench-engine: setup
	$(VENV)/bin/python -m napto.benchmark

size: setup
	$(NAPTO) size --trials 60 --seed 3

.PHONY: agree agree-pex
agree: setup
	$(NAPTO) agree --corners $(CORNERS) --view sch

# the extracted view (sections and the oscillator with extracted sections): a few minutes
agree-pex: pex
	$(NAPTO) agree --corners $(CORNERS) --view pex

.PHONY: mc
N ?= 500
mc: setup
	$(NAPTO) mc --runs $(N)

.PHONY: faults
faults: setup
	$(NAPTO) faults --block apf

.PHONY: gds drc lvs lef pex
gds: setup
	$(NAPTO) layout gds

drc: gds
	$(NAPTO) layout drc

lvs: gds
	$(NAPTO) layout lvs

lef: gds
	$(NAPTO) layout lef

# the spec table after extraction is printed; a failing row is shown (and in the
# datasheet), it does not stop `make all` from writing the datasheet
pex: gds
	$(NAPTO) layout pex
	-$(NAPTO) check --block apf --corners $(CORNERS) --view pex
