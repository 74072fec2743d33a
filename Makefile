# mocshuntsar: build and run targets. The run targets call `signoff sim` on the configuration;
# `make test` runs the logic bench, the Tcl tests and the whole `signoff run`.
SHELL       := /bin/bash
CONFIG      := signoff/mocshuntsar.toml
CORNER      ?= typ
XSCHEMRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON      := $(shell [ -x /usr/bin/python3 ] && echo /usr/bin/python3 || echo python3)
CELLS       := ptat_bias ptat_core ls_up ref_buf preamp cdac latch
NETLISTS    := $(CELLS:%=build/netlists/%.spice)

KITCELLS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LOGIC_PORTS := clk pd cmp smp_t smp_b latch $(foreach b,bp bn dout,$(foreach i,9 8 7 6 5 4 3 2 1 0,$(b)[$(i)])) drdy

.PHONY: all netlists logic typ drift wake ref-layout model-sndr test test-logic test-tcl clean
all: netlists logic

# ---- leaf netlists: xschem writes each leaf's .subckt (port order from its .sym) ----
netlists: $(NETLISTS)
.SECONDEXPANSION:
build/netlists/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) $(abspath $<) >/dev/null
	@grep -qi '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# ---- logic: kit cells (Yosys) for typ and pd; a d_cosim library (Verilator) for the other benches ----
logic: build/logic/sar_ctrl.spice build/logic/sar_ctrl_cosim.so build/logic/offset_search.so
build/logic/sar_ctrl.spice: rtl/sar_ctrl.sv rtl/synth.tcl tools/v2spice.py
	@mkdir -p $(@D)
	TMPDIR=/tmp TERM=xterm yosys -q -c rtl/synth.tcl -l build/logic/synth.log
	$(PYTHON) tools/v2spice.py build/logic/sar_ctrl.v $(KITCELLS) sar_ctrl $@ VDDD VSS $(LOGIC_PORTS)
build/logic/sar_ctrl_cosim.so: rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	@rm -rf build/logic/cosim && mkdir -p build/logic/cosim
	cp rtl/sar_ctrl_cosim.sv build/logic/cosim/sar_ctrl_cosim.v
	cd build/logic/cosim && ngspice vlnggen -- -Wno-fatal --default-language 1800-2017 \
	    sar_ctrl_cosim.v ../../../rtl/sar_ctrl.sv > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	cp build/logic/cosim/sar_ctrl_cosim.so $@

# the offset bench's sequencer and input search (a bench part), for its d_cosim
build/logic/offset_search.so: bench/offset_search.sv
	@rm -rf build/logic/search && mkdir -p build/logic/search
	cp bench/offset_search.sv build/logic/search/offset_search.v
	cd build/logic/search && ngspice vlnggen -- -Wno-fatal --default-language 1800-2017 \
	    offset_search.v > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	cp build/logic/search/offset_search.so $@

# ---- tests ----
VLFLAGS := --binary --timing -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-BLKSEQ -Wno-PROCASSINIT
test-logic:
	@mkdir -p build/tb
	verilator $(VLFLAGS) -Wno-SYNCASYNCNET --top-module sar_ctrl_tb -Mdir build/tb/ctrl \
	    rtl/sar_ctrl.sv tests/sar_ctrl_tb.sv -o sar_ctrl_tb > build/tb/ctrl.log 2>&1 || { cat build/tb/ctrl.log; exit 1; }
	build/tb/ctrl/sar_ctrl_tb
	@# FR-6: a WAKE_CYCLES that the 4-bit wake counter cannot hold must stop elaboration
	@if verilator --lint-only -GWAKE_CYCLES=16 --top-module sar_ctrl rtl/sar_ctrl.sv > build/tb/wake16.log 2>&1; \
	    then echo "FAIL: sar_ctrl elaborated with WAKE_CYCLES = 16"; exit 1; \
	    else grep -q "does not fit the 4-bit wake counter" build/tb/wake16.log || { cat build/tb/wake16.log; exit 1; }; \
	    echo "PASS: sar_ctrl refuses WAKE_CYCLES = 16 (its wake counter has 4 bits)"; fi
	verilator $(VLFLAGS) -Wno-WIDTHEXPAND --top-module offset_search_tb -Mdir build/tb/search \
	    bench/offset_search.sv tests/offset_search_tb.sv -o offset_search_tb > build/tb/search.log 2>&1 || { cat build/tb/search.log; exit 1; }
	build/tb/search/offset_search_tb
test-tcl:
	tclsh tests/measure_test.tcl

# ---- runs (the platform's targets): signoff sim on the configuration ----
typ: netlists logic
	signoff sim $(CONFIG) typ --corner typ
drift: netlists logic
	signoff sim $(CONFIG) drift --corner $(CORNER) --samples 0
wake: netlists logic
	signoff sim $(CONFIG) wake --corner $(CORNER)
ref-layout:
	@echo "ref-layout: the drawn reference core (layout/ptat_core.tcl) is not built yet (issue 2 of the plan's order; signoff/pending)"; exit 1
model-sndr:
	@echo "model-sndr: the real-number model (model/) is not built yet (signoff/pending)"; exit 1

# ---- the tests: logic benches, measurement scripts, then the whole sign-off ----
JOBS ?= $(shell nproc)
test: test-logic test-tcl netlists logic
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build
