# mocshuntsar: build and run targets. The run targets call `signoff sim` on the configuration;
# `make test` runs the logic tests, the Tcl tests, the drawn core's and then the whole `signoff run`.
SHELL       := /bin/bash
CONFIG      := signoff/mocshuntsar.toml
CORNER      ?= typ
XSCHEMRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON      := $(shell [ -x /usr/bin/python3 ] && echo /usr/bin/python3 || echo python3)
CELLS       := ptat_bias ptat_core ls_up ref_buf preamp cdac latch
NETLISTS    := $(CELLS:%=build/netlists/%.spice)

KITCELLS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LOGIC_PORTS := clk pd cmp smp_t smp_b latch $(foreach b,bp bn dout,$(foreach i,9 8 7 6 5 4 3 2 1 0,$(b)[$(i)])) drdy

.PHONY: all netlists logic layout layout-png typ drift wake ref-layout model-sndr test test-logic test-tcl logic-bench flow flow-bench flow-spice clean
all: netlists logic layout

# ---- leaf netlists: xschem writes each leaf's .subckt (port order from its .sym) ----
netlists: $(NETLISTS)
.SECONDEXPANSION:
build/netlists/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) $(abspath $<) >/dev/null
	@grep -qi '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# ---- layout: ptat_core drawn by a Magic Tcl script; Magic does not write the resistor marks
# (EXTBlock on rppd and rhigh, nSD on rhigh), which layout/marks.py (KLayout) adds. Every configuration
# that lists the cell's layout simulates its extraction, so the benches below need it.
MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/ptat_core.gds
build/layout/ptat_core.gds: layout/ptat_core.tcl layout/marks.py
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ptat_core.tcl > build/layout/magic.log 2>&1 </dev/null \
	    || { tail -20 build/layout/magic.log; exit 1; }
	@[ -s $@ ] || { tail -20 build/layout/magic.log; echo "no $@"; exit 1; }
	klayout -zz -r layout/marks.py -rd gds=$@
# the committed picture of the layout (run by hand after a change of the layout)
layout-png: build/layout/ptat_core.gds
	klayout -zz -r layout/png.py -rd gds=$< -rd png=doc/img/ptat_core_layout.png

# ---- logic: the routed kit cells (the flow, below) for typ, pd and pd_vddd; the synthesised cells
# (Yosys) before routing, for comparison by hand; a d_cosim library (Verilator) for the other benches ----
logic: build/logic/sar_ctrl.spice build/logic/sar_ctrl_routed.spice build/logic/sar_ctrl_cosim.so build/logic/offset_search.so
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
	@# FR-6: a WAKE_CYCLES that the 4-bit wake counter cannot hold must stop elaboration
	@if verilator --lint-only -GWAKE_CYCLES=16 --top-module sar_ctrl rtl/sar_ctrl.sv > build/tb/wake16.log 2>&1; \
	    then echo "FAIL: sar_ctrl elaborated with WAKE_CYCLES = 16"; exit 1; \
	    else grep -q "does not fit the 4-bit wake counter" build/tb/wake16.log || { cat build/tb/wake16.log; exit 1; }; \
	    echo "PASS: sar_ctrl refuses WAKE_CYCLES = 16 (its wake counter has 4 bits)"; fi
	verilator $(VLFLAGS) -Wno-WIDTHEXPAND --top-module offset_search_tb -Mdir build/tb/search \
	    bench/offset_search.sv tests/offset_search_tb.sv -o offset_search_tb > build/tb/search.log 2>&1 || { cat build/tb/search.log; exit 1; }
	build/tb/search/offset_search_tb

# ---- the logic's bench `logic` (signoff/mocshuntsar.toml): the self-checking bench in Verilator and
# the reset test in Icarus, built in signoff's run folder, or in build/tb/logic when run by hand.
# Each prints its figure last (failures, reset_unknowns) and exits 0 once it has run to the end.
LOGIC_RUN := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR)/logic,build/tb/logic)
logic-bench:
	@rm -rf $(LOGIC_RUN) && mkdir -p $(LOGIC_RUN)

	@# build and run the self-checking bench
	@echo "logic: building tests/sar_ctrl_tb.sv (Verilator)"
	@verilator $(VLFLAGS) -Wno-SYNCASYNCNET --top-module sar_ctrl_tb -Mdir $(LOGIC_RUN)/ctrl \
	    rtl/sar_ctrl.sv model/sar_analog.sv tests/sar_ctrl_tb.sv -o sar_ctrl_tb > $(LOGIC_RUN)/ctrl_build.log 2>&1 \
	    || { cat $(LOGIC_RUN)/ctrl_build.log; echo "logic: the bench did not build"; exit 1; }
	@set -o pipefail; $(LOGIC_RUN)/ctrl/sar_ctrl_tb | tee $(LOGIC_RUN)/ctrl.log \
	    || { echo "logic: the bench did not finish"; exit 1; }
	@grep -qE '^failures = [0-9]+$$' $(LOGIC_RUN)/ctrl.log || { echo "logic: the bench printed no failures"; exit 1; }

	@# build and run the reset test
	@# Any message of iverilog stops the run: its 'sorry' lines mark constructs that it simulates
	@# otherwise than written.
	@echo "logic: building tests/sar_ctrl_reset_tb.sv (Icarus)"
	@iverilog -g2012 -Wall -o $(LOGIC_RUN)/reset.vvp rtl/sar_ctrl.sv tests/sar_ctrl_reset_tb.sv \
	    > $(LOGIC_RUN)/reset_build.log 2>&1 && [ ! -s $(LOGIC_RUN)/reset_build.log ] \
	    || { cat $(LOGIC_RUN)/reset_build.log; echo "logic: the reset test did not build cleanly"; exit 1; }
	@set -o pipefail; vvp -n $(LOGIC_RUN)/reset.vvp | tee $(LOGIC_RUN)/reset.log \
	    || { echo "logic: the reset test did not finish"; exit 1; }
	@grep -qE '^reset_unknowns = [0-9]+$$' $(LOGIC_RUN)/reset.log || { echo "logic: the reset test printed no count"; exit 1; }
test-tcl:
	tclsh tests/measure_test.tcl

# ---- the flow: sar_ctrl through the stock OpenROAD flow (flow/run.sh, one thread, about 2.5
# CPU-minutes), in build/flow by hand, or in signoff's run folder as the bench `flow`
flow:
	flow/run.sh
flow-bench:
	@flow/run.sh

# the routed netlist as kit cells for the transistor benches, in the ports' order of sar_ctrl.spice
# (no parasitics; the final Verilog holds no fill), then a short deck that converts with CMP at 0
ROUTED_V := build/flow/results/ihp-sg13g2/sar_ctrl/base/6_final.v
flow-spice: build/logic/sar_ctrl_routed.spice
	@rm -rf build/flow/check && mkdir -p build/flow/check
	ngspice -b flow/routed_check.sp > build/flow/check/ngspice.log 2>&1 || { tail -20 build/flow/check/ngspice.log; exit 1; }
	@grep -E '^(code|t_drdy_us) ' build/flow/check/ngspice.log
	@grep -qE '^code += 1023$$' build/flow/check/ngspice.log || { echo "flow-spice: the routed cells did not convert"; exit 1; }
build/logic/sar_ctrl_routed.spice: $(ROUTED_V) tools/v2spice.py
	$(PYTHON) tools/v2spice.py $< $(KITCELLS) sar_ctrl $@ VDDD VSS $(LOGIC_PORTS)
$(ROUTED_V): rtl/sar_ctrl.sv flow/config.mk flow/sar_ctrl.sdc flow/make_tracks.tcl flow/fastroute.tcl flow/clock_gates.tcl
	flow/run.sh

# ---- runs (the platform's targets): signoff sim on the configuration ----
typ: netlists logic layout
	signoff sim $(CONFIG) typ --corner typ
drift: netlists logic layout
	signoff sim $(CONFIG) drift --corner $(CORNER) --samples 0
wake: netlists logic layout
	signoff sim $(CONFIG) wake --corner $(CORNER)
# the drawn core: its script, then DRC, LVS, extraction and its block bench (signoff/ptat_core.toml),
# then the drift bench of the whole macro on the extracted core (about 15 minutes)
ref-layout: netlists logic layout
	signoff run signoff/ptat_core.toml
	signoff sim $(CONFIG) drift --corner $(CORNER) --samples 0
# the model bench at typical with long records (a 65536-point tone, a ramp of 256 conversions a code;
# about 11 minutes), then its spectrum and DNL/INL as the datasheet's pictures
MODEL_LONG := build/signoff/mocshuntsar.sim.model/spec/model/typ/model
model-sndr: netlists logic layout
	MODEL_RECORDS=long signoff sim $(CONFIG) model --corner typ
	@echo "model-sndr: the long records at typ ($(MODEL_LONG)/../command.log)"
	@grep -E '^(sndr_db|sfdr_db|enob_bits|inl_lsb|dnl_lsb|missing_codes) = ' $(MODEL_LONG)/../command.log \
	    | grep -c . | grep -qx 6 || { echo "model-sndr: the model printed no SNDR, SFDR, ENOB, INL, DNL or missing codes"; exit 1; }
	@grep -E '^(sndr_db|sfdr_db|enob_bits|inl_lsb|dnl_lsb|missing_codes) = ' $(MODEL_LONG)/../command.log
	@$(MAKE) -s gnuplot
	tclsh doc/plots/spectrum.tcl $(MODEL_LONG)/spectrum.dat doc/img/model_spectrum.png
	tclsh doc/plots/inl.tcl $(MODEL_LONG)/inl.dat doc/img/model_inl.png

# ---- the tests: logic benches, measurement scripts, then the whole sign-off ----
JOBS ?= $(shell nproc)
test: test-logic test-tcl netlists logic layout
	signoff run signoff/ptat_core.toml
	signoff run $(CONFIG) -j $(JOBS)

# ---- gnuplot for the pictures: Debian's gnuplot-nox, which the machine image lacks, installed as
# .ci/run installs its packages (apt-get needs root)
gnuplot:
	@command -v gnuplot > /dev/null || { \
	    [ "$$(id -u)" = 0 ] || { echo "gnuplot: not installed, and apt-get needs root (apt-get install gnuplot-nox)"; exit 1; }; \
	    echo "gnuplot: installing Debian's gnuplot-nox"; \
	    export DEBIAN_FRONTEND=noninteractive; mkdir -p build; \
	    apt-get update -q > build/apt.log 2>&1 && apt-get install -y -q gnuplot-nox >> build/apt.log 2>&1 \
	        || { tail -5 build/apt.log; echo "gnuplot: apt-get failed"; exit 1; }; }
	@command -v gnuplot > /dev/null || { echo "gnuplot: not on PATH after its install"; exit 1; }

# ---- datasheet plots: doc/img/*.png from a signoff run's spec folder (the model's two pictures come
# from `make model-sndr`) ----
SPEC_DIR  ?= build/signoff/mocshuntsar/spec
PLOTS     := code_vs_current gain_drift offset noise noise_current wake
.PHONY: plots gnuplot
plots: gnuplot
	@for plot in $(PLOTS); do tclsh doc/plots/$$plot.tcl $(SPEC_DIR) || exit 1; done

clean:
	rm -rf build
