# rail regulator

PYTHON    ?= /usr/bin/python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF   ?= signoff
BENCH     ?= main
CORNER    ?= tt
RANGE     ?= 1
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_CONFIG := signoff/rail.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
BLOCKS    := pump clamp cmp replica seq
CROSSINGS := ss_cold,ff_hot_lv,ff_wcs_hot,ss_bcs_cold

.PHONY: all build layout main test sim blocks crossings plots clean

all: build

build: build/spice/rail_array_sch.sp layout build/stress.inc

# Rename the array's schematic for the quiescent-current bench
build/spice/rail_array_sch.sp: spice/rail_array.sp
	@mkdir -p $(dir $@)
	{ echo "* Output array schematic, renamed by make from spice/rail_array.sp"; \
	  sed 's/\<rail_array\>/rail_array_sch/g' $<; } > $@

# List the nets that the device-stress post script reads
build/stress.inc: tools/stress.py benches/main.sp benches/stim.inc $(wildcard spice/*.sp) build/extracted/rail_array_lumped.sp
	$(PYTHON) tools/stress.py --deck benches/main.sp --saves --netlist build/extracted/rail_array_lumped.sp > $@

# Draw the output array and lump its extraction
layout: build/gds/rail_array.gds build/extracted/rail_array_lumped.sp

build/gds/rail_array.gds: layout/rail_array.py
	$(PYTHON_EXE) layout/rail_array.py

build/extracted/rail_array_lumped.sp: build/gds/rail_array.gds layout/lump.py spice/rail_array.sp
	$(SIGNOFF) extract signoff/array.toml rail_array
	$(PYTHON) layout/lump.py

main: build
	$(SIGNOFF) sim signoff/rail.toml main --corner tt --at range_hi=1

sim: build
	$(SIGNOFF) sim signoff/rail.toml $(BENCH) --corner $(CORNER) --at range_hi=$(RANGE)

blocks: build
	@for b in $(BLOCKS); do for r in 1 0; do \
	  $(SIGNOFF) sim signoff/rail.toml $$b --corner tt --at range_hi=$$r || exit 1; done; done

# Run every block bench at the crossings of the ranges
# A missed row still writes the table, which marks it.
crossings: build
	-$(SIGNOFF) sim benches/crossings.toml $(BLOCKS) track --corner $(CROSSINGS) \
	  -j 4 --out build/crossings
	$(PYTHON) tools/crossings_table.py build/crossings > doc/crossings.md

# Run what CI runs
# The drawn-array configuration runs beside the whole circuit on one more core.
test: build
	$(PYTHON) -m pytest -q tests
	@start=$$(date +%s); status=0; cores=$$(nproc); \
	for c in $(SIDE_CONFIGS); do \
	  name=$$(basename $$c .toml); \
	  echo "== signoff run $$c (beside the whole circuit, log in build/$$name.log)"; \
	  ( $(SIGNOFF) run $$c -j 1 > build/$$name.log 2>&1; echo $$? > build/$$name.status ) & \
	done; \
	echo "== signoff run $(MAIN_CONFIG)"; \
	$(SIGNOFF) run $(MAIN_CONFIG) -j $$cores || status=$$?; \
	wait; \
	$(PYTHON) tools/cpu_time.py build/signoff/rail || status=1; \
	for c in $(SIDE_CONFIGS); do \
	  name=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat build/$$name.log; \
	  [ "$$(cat build/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	  $(PYTHON) tools/cpu_time.py build/signoff/$$name || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== signoff took $$(( $$(date +%s) - start )) s on $$cores cores (aim 1800 s, ceiling 3600 s)"; \
	exit $$status

# Plot the datasheet's curves from a whole run, and the array
plots: build/gds/rail_array.gds
	$(PYTHON) tools/plots.py build/signoff/rail/spec
	$(PYTHON_EXE) layout/plot.py

clean:
	rm -rf build
