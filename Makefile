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

.PHONY: all build ctrl layout main test sim blocks crossings supervisor plots clean

all: build

STDCELL   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

build: build/spice/rail_array_sch.sp layout build/stress.inc build/stress_reg.inc ctrl

# Synthesise the supervisor and write its transistor and event-driven views
ctrl: build/spice/rail_ctrl.sp build/ctrl/rail_ctrl_cosim.vvp

build/ctrl/rail_ctrl_gl.v: rtl/rail_ctrl.sv flow/synth.tcl
	@mkdir -p $(dir $@)
	yosys -q -l build/ctrl/synth.log -c flow/synth.tcl > /dev/null

build/spice/rail_ctrl.sp: build/ctrl/rail_ctrl_gl.v tools/ctrl_spice.py
	@mkdir -p $(dir $@)
	$(PYTHON) tools/ctrl_spice.py $< --spice $@

# Compile the event-driven view for d_cosim
# Icarus reports every ifnone path of the kit's models that it drops, so its log is kept
# apart. Timing checks are left out, as the flow's timing rows judge them.
build/ctrl/rail_ctrl_cosim.vvp: build/ctrl/rail_ctrl_gl.v tools/ctrl_spice.py
	$(PYTHON) tools/ctrl_spice.py $< --wrapper build/ctrl/rail_ctrl_cosim.v
	iverilog -g2012 -gno-specify -s rail_ctrl_cosim -o $@ build/ctrl/rail_ctrl_cosim.v $< \
	  $(STDCELL)/verilog/sg13g2_udp.v $(STDCELL)/verilog/sg13g2_stdcell.v \
	  > build/ctrl/rail_ctrl_cosim.log 2>&1 || { cat build/ctrl/rail_ctrl_cosim.log; exit 1; }

# Rename the array's schematic for the quiescent-current bench
build/spice/rail_array_sch.sp: spice/rail_array.sp
	@mkdir -p $(dir $@)
	{ echo "* Output array schematic, renamed by make from spice/rail_array.sp"; \
	  sed 's/\<rail_array\>/rail_array_sch/g' $<; } > $@

# List the nets that the device-stress post script reads
build/stress.inc: tools/stress.py benches/main.sp benches/stim.inc $(wildcard spice/*.sp) build/extracted/rail_array_lumped.sp
	$(PYTHON) tools/stress.py --deck benches/main.sp --saves --netlist build/extracted/rail_array_lumped.sp > $@

# The same for the range and re-enable benches, which hold rail_reg
build/stress_reg.inc: tools/stress.py benches/range.sp benches/stim.inc $(wildcard spice/*.sp) build/extracted/rail_array_lumped.sp
	$(PYTHON) tools/stress.py --deck benches/range.sp --saves --netlist build/extracted/rail_array_lumped.sp > $@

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

# Run the supervisor's block benches at every corner and the low-supply crossing
# A missed figure is printed, not fatal: these benches are not in CI yet.
supervisor: build
	-$(SIGNOFF) sim benches/supervisor.toml ls supervisor -j 4 --out build/supervisor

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
