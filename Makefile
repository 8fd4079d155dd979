# ken-sizer flow

KIT ?= sky130
DESIGN ?= designs/chopamp.toml
PYTHON ?= python3
VENV := .venv
# run the package from this tree's src, so that a patched copy of the project runs its own code
KS := PYTHONPATH=src $(VENV)/bin/python -m ken_sizer.cli
SIZING := build/$(KIT)/sizing.json
XSCHEM := build/xschem/$(KIT)
GDS := build/gds/$(KIT)/chopamp.gds
BENCHES := build/benches/$(KIT)

.PHONY: all setup tables plots size schematic layout benches signoff report views test clean

all: size schematic layout benches

# make the virtual environment
setup: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

TABLE_KITS := sky130 sg13g2
TABLE_SOURCES := $(DESIGN) $(wildcard src/ken_sizer/tables/*.py) $(wildcard src/ken_sizer/kits/*.py)

# extract the device tables of both kits; each kit's index is written last
tables: $(foreach kit,$(TABLE_KITS),build/tables/$(kit)/index.json)

build/tables/%/index.json: $(TABLE_SOURCES) | setup
	$(KS) tables --kit $*

# draw the table plots of docs/ from the built tables
plots: tables
	$(KS) plot-tables $(foreach kit,$(TABLE_KITS),--kit $(kit))

size: setup tables
	$(KS) size $(DESIGN) --kit $(KIT)

schematic: setup
	$(KS) schematic --kit $(KIT)

layout: setup
	$(KS) layout --kit $(KIT)

TESTBENCHES := ac noise op offset yield rejection

# copy the xschem testbench netlists as the plain decks of sign-off, which supplies each corner's
# models and temperature itself, so the testbench's own corner block is left out
benches:
	@for bench in $(TESTBENCHES); do test -f $(XSCHEM)/tb_$$bench.spice || { echo "no $(XSCHEM)/tb_$$bench.spice; run make schematic first" >&2; exit 1; }; done
	mkdir -p $(BENCHES)
	for bench in $(TESTBENCHES); do sed '/^\* corner: /,/^\* corner end$$/d' $(XSCHEM)/tb_$$bench.spice > $(BENCHES)/$$bench.spice; done

signoff: all
	signoff run signoff/chopamp_$(KIT).toml

# compare with the schematic at tt, then write the datasheet
report: setup
	signoff sim signoff/chopamp_$(KIT).toml ac noise op --corner tt --schematic
	$(KS) report --kit $(KIT) --schematic-run build/signoff/chopamp_$(KIT).sim.ac+noise+op

# copy the built views over the committed ones, for a commit
views:
	@test -f $(SIZING) || { echo "no $(SIZING); run make size first" >&2; exit 1; }
	mkdir -p designs/$(KIT) xschem/$(KIT)
	cp $(SIZING) designs/$(KIT)/sizing.json
	cp $(XSCHEM)/*.sch $(XSCHEM)/*.sym xschem/$(KIT)/

test: setup tables
	$(VENV)/bin/pytest -q -n 2 --dist loadfile

clean:
	rm -rf build spec
