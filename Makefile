# valence-pipe build and sign-off

PYTHON ?= python3
# the layout scripts need the klayout module, which the EDA Python has
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CORNER ?= tt

.PHONY: all setup rtl layout ties picture tables test pytest signoff convert sim trimwords trimsearch crossings offsets plots clean

all: rtl

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

rtl: build/rtl/correction.vvp

build/rtl/correction.vvp: rtl/correction.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

layout: build/gds/mdac1.gds

build/gds/mdac1.gds: layout/mdac1.py
	$(LAYOUT_PYTHON) -m pip install --quiet -r requirements.txt
	$(LAYOUT_PYTHON) layout/mdac1.py $@

# each part of the drawn core's n-channel active within 20 um of a substrate tie (LU.b), which
# the kit's deck judges by whole devices only
ties: layout
	$(LAYOUT_PYTHON) layout/ties.py build/gds/mdac1.gds

# sizing tables under doc/tables, made from ngspice sweeps
tables:
	$(PYTHON) tools/gmid_tables.py --out doc/tables

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn core's own sign-off runs beside the converter's
signoff: rtl layout
	$(SIGNOFF) run signoff/mdac1.toml > build/mdac1.signoff.log 2>&1 & core=$$!; \
	$(SIGNOFF) run signoff/adc.toml; converter=$$?; \
	wait $$core; drawn=$$?; cat build/mdac1.signoff.log; \
	test $$converter = 0 && test $$drawn = 0

test: setup rtl pytest ties signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# the whole converter on transistors at one corner
convert: rtl
	$(SIGNOFF) sim signoff/adc.toml convert --corner $(CORNER)

# any bench at one corner: make sim BENCH=settle CORNER=slow
sim: rtl
	$(SIGNOFF) sim signoff/adc.toml $(BENCH) --corner $(CORNER)

# recorded sweep outside CI: stage-1 gain at the trim words around the chosen one, 27 C and 1.2 V
trimwords: rtl
	$(SIGNOFF) sim sweeps/trimwords.toml trimwords --corner $(CORNER)

# recorded sweep outside CI: the production trim on transistors, beside the model's word
trimsearch: rtl layout
	$(SIGNOFF) sim sweeps/trimwords.toml trimsearch --corner $(CORNER)

# the datasheet's curves and figure table from a finished sign-off run
RUN ?= build/signoff/adc/spec
plots:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/plots.py $(RUN) doc
	$(PYTHON) tools/datasheet_table.py $(RUN)/values.csv

# recorded sweep outside CI: the shortest bench of each block at the crossings of the corner box
CROSSINGS ?= fast_low fast_low_bcs slow_high slow_hot fast_cold
CROSS_BENCHES ?= ota comparator bootstrap clockgen startup vcmi window settle stagecell stagegain
crossings: rtl
	mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSS_BENCHES); do \
	  $(SIGNOFF) sim sweeps/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
	    > build/crossings/$$bench.$$corner.log 2>&1 & \
	done; wait; done
	@grep -h -v '^row\|^Not a sign-off' build/crossings/*.log

# recorded analysis outside CI: each amplifier's offset by device group, at tt
offsets:
	$(PYTHON) -m valence.offset_contrib ota1
	$(PYTHON) -m valence.offset_contrib ota2

clean:
	rm -rf build
