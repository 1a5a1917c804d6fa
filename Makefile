# damrow build, tests and sign-off

SHELL := /bin/bash
export PDK ?= ihp-sg13g2

# Search sizes are counted, never timed; WORKERS only sets how many ngspice runs go at once.
BITCELL_POPULATION := 24
BITCELL_GENERATIONS := 12
SA_POPULATION := 16
SA_GENERATIONS := 10
WORKERS ?= 6

MACRO_BENCHES := $(addprefix benches/,$(addsuffix .sp,function read split sleep wake supply))
GENERATED := cells/array.sp benches/ioff.sp benches/hold_array.inc benches/macro_state.inc $(MACRO_BENCHES)

.PHONY: all netlists rtl test sizing plots function signoff clean

all: netlists rtl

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

# CONTROLLER FOR D_COSIM
# ngspice 45 runs only vvp files of Icarus 13, the iverilog first on the PATH.
rtl: build/rtl/damrow_ctrl_cosim.vvp build/rtl/damrow_ctrl_cosim_asleep.vvp

build/rtl/%.vvp: rtl/%.sv rtl/damrow_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -s $* -o $@ $^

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
# Reruns the read and hold butterflies at fs_hot when build/plots holds none
plots:
	tclsh doc/plots.tcl

# MAIN JOB
function: all
	signoff sim signoff/damrow.toml function --corner tt

signoff: all
	signoff run signoff/damrow.toml

clean:
	rm -rf build
