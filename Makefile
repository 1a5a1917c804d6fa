# damrow build, tests and sign-off

SHELL := /bin/bash
export PDK ?= ihp-sg13g2

# Search sizes are counted, never timed; WORKERS only sets how many ngspice runs go at once.
BITCELL_POPULATION := 24
BITCELL_GENERATIONS := 12
SA_POPULATION := 16
SA_GENERATIONS := 10
WORKERS ?= 6

MACRO_BENCHES := $(addprefix benches/,$(addsuffix .sp,function read macro_read sleep wake macro_wake supply macro_short_read \
    model_read))
MODEL_BLOCKS := benches/model_timing.sp benches/model_wake.sp
GENERATED := cells/array.sp benches/ioff.sp benches/hold_array.inc benches/macro_state.inc $(MACRO_BENCHES) \
    $(MODEL_BLOCKS)

.PHONY: all netlists cosim test sizing plots macro_plots gnuplot pin_timing flow function signoff runtimes crossings layout clean

all: netlists cosim layout

# NETLISTS
netlists: $(GENERATED)

cells/array.sp: cells/array.tcl
	tclsh $<

benches/ioff.sp: benches/ioff.tcl
	tclsh $<

benches/hold_array.inc benches/macro_state.inc &: benches/state.tcl
	tclsh $<

$(MACRO_BENCHES) &: benches/macro.tcl
	tclsh $<

$(MODEL_BLOCKS) &: benches/model_blocks.tcl
	tclsh $<

# CONTROLLER FOR D_COSIM
# The bench wrappers around rtl/damrow_ctrl.sv. ngspice 45 runs only vvp files of Icarus 13, the
# iverilog first on the PATH.
cosim: build/cosim/damrow_ctrl_cosim.vvp build/cosim/damrow_ctrl_cosim_asleep.vvp

build/cosim/%.vvp: benches/%.sv rtl/damrow_ctrl.sv
	mkdir -p build/cosim
	iverilog -g2012 -Wall -Wno-timescale -s $* -o $@ $^

# LAYOUT
# Magic draws each block from its own script and layout/damrow.tcl places them. The GDS and the
# LEF stay in build/ and are never committed.
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGIC_RC)
LAYOUT_SHARED := layout/draw.tcl layout/floorplan.tcl $(wildcard layout/gates.tcl)
LAYOUT_BLOCKS := column data_register decoder se_delay header clamp
layout: build/layout/damrow.gds

# The macro, and its LEF abstract beside it, from the blocks' GDS
build/layout/damrow.gds: layout/damrow.tcl $(LAYOUT_SHARED) $(LAYOUT_BLOCKS:%=build/layout/%.gds)
	rm -f $@ build/layout/damrow.lef
	$(MAGIC) $< < /dev/null > build/layout/damrow.log 2>&1 || { cat build/layout/damrow.log; exit 1; }
	@test -s $@ || { echo "layout: Magic wrote no $@"; cat build/layout/damrow.log; exit 1; }
	@test -s build/layout/damrow.lef || { echo "layout: Magic wrote no LEF"; cat build/layout/damrow.log; exit 1; }

build/layout/column.gds: layout/column.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/column.tcl < /dev/null > build/layout/magic.log 2>&1 \
	    || { cat build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "layout: Magic wrote no $@"; cat build/layout/magic.log; exit 1; }

build/layout/%.gds: layout/%.tcl $(LAYOUT_SHARED)
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout: Magic wrote no $@"; cat build/layout/$*.log; exit 1; }

# TESTS
test:
	tclsh tests/run.tcl

# SIZING
# The three fronts, written as CSV beside their generators
sizing:
	@start=$$(date +%s); \
	tclsh sizing/bitcell.tcl $(BITCELL_POPULATION) $(BITCELL_GENERATIONS) $(WORKERS) && \
	tclsh sizing/sense_amp.tcl $(SA_POPULATION) $(SA_GENERATIONS) $(WORKERS) && \
	tclsh sizing/macro.tcl && \
	echo "make sizing took $$(( $$(date +%s) - start )) s"

# DATASHEET PLOTS
# Reruns the read and hold butterflies at fs_hot when build/plots holds none. The picture of the
# drawn column comes from KLayout's Python module, which the interpreter in PYTHON_EXE holds.
PYTHON_EXE ?= python3
plots: layout macro_plots
	tclsh doc/plots.tcl
	$(PYTHON_EXE) doc/plots/column.py
	$(PYTHON_EXE) doc/plots/damrow.py
	tclsh doc/read_access.tcl $(SIGNOFF_RUN) $(MACRO_RUN)

# Read access at each corner needs the sign-offs of signoff/damrow.toml and signoff/macro.toml
# (make signoff, or CI's)
SIGNOFF_RUN ?= build/signoff/damrow
MACRO_RUN ?= build/signoff/macro

# Sleep leakage against temperature and the wake-up waveform, from the named runs under
# build/plots; a missing run is made again (about 2 CPU-hours for all nine).
macro_plots: gnuplot | all
	tclsh doc/macro_plots.tcl

gnuplot:
	@command -v gnuplot > /dev/null || DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox

# PIN SETUP AND HOLD
# Outside CI, on the flat extracted macro. The eight searches (two corners, four pin groups) run
# at once, one ngspice run each; doc/pin_timing.rst records the figures.
PIN_TIMING_CORNERS := ss_cold ff_hot
PIN_TIMING_GROUPS := ce we a d
pin_timing: | all
	tclsh benches/pin_timing.tcl
	@pids=; for corner in $(PIN_TIMING_CORNERS); do for group in $(PIN_TIMING_GROUPS); do \
	    tclsh char/pin_timing.tcl $$corner $$group > build/pin_timing/$$corner.$$group.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(PIN_TIMING_CORNERS); do for group in $(PIN_TIMING_GROUPS); do \
	    tail -n 1 build/pin_timing/$$corner.$$group.log; done; done; exit $$status
	tclsh char/pin_timing.tcl --table $(PIN_TIMING_CORNERS)

# CROSSINGS
# Each block's shortest bench once, nominal, where the supply and temperature ranges cross
# beyond the five corners: the cell benches on the blocks of signoff/damrow.toml, and the read and
# wake benches again on the flat extracted macro (char/macro.toml). Outside CI;
# doc/crossings.rst records the figures.
CROSSING_BENCHES := butterfly write_trip hold offset read wake
CROSSING_MACRO_BENCHES := read wake
CROSSING_fast_hot_low := --corner ff_hot --at vdd=1.08
CROSSING_slow_hot_low := --corner ss_cold --at temp=85
CROSSING_fast_cold_high := --corner ff_hot --at temp=-40
CROSSING_slow_cold := --corner ss_cold
CROSSINGS := fast_hot_low slow_hot_low fast_cold_high slow_cold
CROSSING_LOGS := $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSINGS),build/crossings/$(b).$(c).log)) \
    $(foreach b,$(CROSSING_MACRO_BENCHES),$(foreach c,$(CROSSINGS),build/crossings/macro/$(b).$(c).log))

crossings: $(CROSSING_LOGS)
	@grep -h "^[a-z_]* [a-z_]*[ a-z0-9.=-]*: [a-z_]*=" $(CROSSING_LOGS) /dev/null | sort

build/crossings/macro/%.log: | all
	@mkdir -p build/crossings/macro
	signoff sim char/macro.toml $(word 1,$(subst ., ,$*)) \
	    $(CROSSING_$(word 2,$(subst ., ,$*))) --samples 0 --out build/crossings/macro/$* > $@.part 2>&1
	mv $@.part $@

build/crossings/%.log: | all
	@mkdir -p build/crossings
	signoff sim signoff/damrow.toml $(word 1,$(subst ., ,$*)) \
	    $(CROSSING_$(word 2,$(subst ., ,$*))) --samples 0 --out build/crossings/$* > $@.part 2>&1
	mv $@.part $@

# CONTROLLER THROUGH OPENROAD
# The stock flow on two cores, routed and timed at the slow and fast corners, in build/flow
flow:
	flow/run.sh

# MAIN JOB
function: all
	signoff sim signoff/damrow.toml function --corner tt

signoff: all
	signoff run signoff/damrow.toml
	signoff run signoff/column.toml
	signoff run signoff/macro.toml

# CPU time of each bench and corner of the last sign-off runs
runtimes:
	doc/runtimes.sh

clean:
	rm -rf build
