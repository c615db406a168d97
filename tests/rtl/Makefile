# Logic testbenches: make -C tests/rtl
ROOT    := $(abspath ../..)
RTL     := $(ROOT)/rtl
BUILD   ?= $(ROOT)/build/rtl
TESTS   := dtc_lms dtc_lms_regressor phase_tracker phase_monitor loop_filter band_search sequencer lor_detector regs acquisition acquisition_gear \
           bandwidth_control \
           closed_loop system cosim reset reset_planted

VERILATOR ?= verilator
IVERILOG  ?= iverilog
VVP       ?= vvp
NGSPICE   ?= ngspice
VLNGGEN   ?= /usr/local/share/ngspice/scripts/vlnggen
PYTHON    ?= python3
VFLAGS    := --cc --exe --build -j 2 -Wall -Wno-fatal --x-initial-edge \
             -CFLAGS "-O2 -std=c++17" -CFLAGS -I$(CURDIR)

SOURCES := $(RTL)/synchronizer.sv $(RTL)/reset_synchronizer.sv $(RTL)/phase_tracker.sv \
           $(RTL)/loop_filter.sv $(RTL)/dtc_lms.sv $(RTL)/band_search.sv $(RTL)/sequencer.sv \
           $(RTL)/phase_monitor.sv $(RTL)/acquisition_gear.sv $(RTL)/lor_detector.sv $(RTL)/regs.sv \
           $(RTL)/bandwidth_control.sv $(RTL)/gain_keeper.sv $(RTL)/sesdtc_logic.sv

# Preset start for the closed loop and the d_cosim library: the preset bit is
# set in CTRL, so the loop goes straight to TRACK from these codes. ACQ leaves
# the acquisition gear off, because the slew estimate and the cycle model of
# these two tests have fixed gains.
CTRL_RESET  ?= 15
FCW_RESET   ?= 22656
BAND_RESET  ?= 64
FINE_RESET  ?= 8192
PROP_RESET  ?= 48
K_RESET     ?= 308603
MU_RESET    ?= 14
RHO_RESET   ?= 8
ACQ_RESET   ?= 524704
KICK_RESET  ?= 22687
PHASE_RESET ?= 0
PARAMS  := CTRL_RESET FCW_RESET BAND_RESET FINE_RESET PROP_RESET K_RESET MU_RESET RHO_RESET \
           ACQ_RESET KICK_RESET PHASE_RESET
GFLAGS  := $(foreach p,$(PARAMS),-G$(p)=$($(p)))
DFLAGS  := $(foreach p,$(PARAMS),-CFLAGS -DP_$(p)=$($(p)))

.PHONY: all build check clean cosim reset FORCE
all: check

# unit testbenches
$(BUILD)/dtc_lms/Vdtc_lms: $(RTL)/dtc_lms.sv dtc_lms_test.cpp check.h lms_reference.h
	$(VERILATOR) $(VFLAGS) -GK0=307200 --Mdir $(@D) --top-module dtc_lms $(RTL)/dtc_lms.sv $(CURDIR)/dtc_lms_test.cpp

$(BUILD)/dtc_lms_regressor/Vdtc_lms: $(RTL)/dtc_lms.sv dtc_lms_regressor_test.cpp check.h lms_reference.h
	$(VERILATOR) $(VFLAGS) -GK0=307200 --Mdir $(@D) --top-module dtc_lms $(RTL)/dtc_lms.sv $(CURDIR)/dtc_lms_regressor_test.cpp

$(BUILD)/phase_tracker/Vphase_tracker: $(RTL)/phase_tracker.sv phase_tracker_test.cpp check.h
	$(VERILATOR) $(VFLAGS) -GR_R0=5504 -GK0=307583 -CFLAGS -DP_R_R0=5504 -CFLAGS -DP_K0=307583 \
	  --Mdir $(@D) --top-module phase_tracker $(RTL)/phase_tracker.sv $(CURDIR)/phase_tracker_test.cpp

$(BUILD)/phase_monitor/Vphase_monitor: $(RTL)/phase_monitor.sv phase_monitor_test.cpp check.h
	$(VERILATOR) $(VFLAGS) --Mdir $(@D) --top-module phase_monitor $(RTL)/phase_monitor.sv $(CURDIR)/phase_monitor_test.cpp

$(BUILD)/loop_filter/Vloop_filter: $(RTL)/loop_filter.sv loop_filter_test.cpp check.h
	$(VERILATOR) $(VFLAGS) -GFINE0=8192 --Mdir $(@D) --top-module loop_filter $(RTL)/loop_filter.sv $(CURDIR)/loop_filter_test.cpp

$(BUILD)/band_search/Vband_search: $(RTL)/band_search.sv band_search_test.cpp check.h plant.h
	$(VERILATOR) $(VFLAGS) --Mdir $(@D) --top-module band_search $(RTL)/band_search.sv $(CURDIR)/band_search_test.cpp

$(BUILD)/sequencer/Vsequencer: $(RTL)/sequencer.sv sequencer_test.cpp check.h
	$(VERILATOR) $(VFLAGS) --Mdir $(@D) --top-module sequencer $(RTL)/sequencer.sv $(CURDIR)/sequencer_test.cpp

$(BUILD)/lor_detector/Vlor_detector: $(RTL)/lor_detector.sv $(RTL)/synchronizer.sv lor_detector_test.cpp check.h
	$(VERILATOR) $(VFLAGS) --Mdir $(@D) --top-module lor_detector $(RTL)/lor_detector.sv $(RTL)/synchronizer.sv \
	  $(CURDIR)/lor_detector_test.cpp

$(BUILD)/regs/Vregs: $(RTL)/regs.sv $(RTL)/synchronizer.sv $(RTL)/reset_synchronizer.sv regs_test.cpp check.h
	$(VERILATOR) $(VFLAGS) --Mdir $(@D) --top-module regs $(RTL)/regs.sv $(RTL)/synchronizer.sv \
	  $(RTL)/reset_synchronizer.sv $(CURDIR)/regs_test.cpp

$(BUILD)/bandwidth_control/Vbandwidth_control: $(RTL)/bandwidth_control.sv bandwidth_control_test.cpp check.h
	$(VERILATOR) $(VFLAGS) --Mdir $(@D) --top-module bandwidth_control $(RTL)/bandwidth_control.sv \
	  $(CURDIR)/bandwidth_control_test.cpp

$(BUILD)/acquisition_gear/Vacquisition_gear: $(RTL)/acquisition_gear.sv acquisition_gear_test.cpp check.h
	$(VERILATOR) $(VFLAGS) --Mdir $(@D) --top-module acquisition_gear $(RTL)/acquisition_gear.sv \
	  $(CURDIR)/acquisition_gear_test.cpp

ACQ_SOURCES := $(RTL)/phase_tracker.sv $(RTL)/loop_filter.sv $(CURDIR)/acquisition_top.sv

$(BUILD)/acquisition/Vacquisition_top: $(ACQ_SOURCES) acquisition_test.cpp check.h
	$(VERILATOR) $(VFLAGS) --Mdir $(@D) --top-module acquisition_top $(ACQ_SOURCES) $(CURDIR)/acquisition_test.cpp

# the whole logic around a C++ DCO, DTC, sampler and counter
$(BUILD)/closed_loop/Vsesdtc_logic: $(SOURCES) closed_loop_test.cpp check.h plant.h logic_bench.h Makefile
	$(VERILATOR) $(VFLAGS) $(GFLAGS) $(DFLAGS) --Mdir $(@D) --top-module sesdtc_logic $(SOURCES) \
	  $(CURDIR)/closed_loop_test.cpp

$(BUILD)/system/Vsesdtc_logic: $(SOURCES) system_test.cpp check.h plant.h logic_bench.h
	$(VERILATOR) $(VFLAGS) --public-flat-rw --Mdir $(@D) --top-module sesdtc_logic $(SOURCES) $(CURDIR)/system_test.cpp

# d_cosim library, built with the stock shim. vlnggen names its output after
# the first .v argument, so with .sv sources it writes ".so", which is renamed
# here. The shim reads port bits with an int shift, so every port of
# sesdtc_cosim is 32 bits or less. ngspice runs with -n so that no .spiceinit
# can put another shim on the sourcepath, and the log must show the stock one.
COSIM_DIR     ?= $(BUILD)/cosim
COSIM         := $(abspath $(COSIM_DIR))
COSIM_SOURCES := $(SOURCES) $(RTL)/sesdtc_cosim.sv

# rebuilt whenever the parameters change
$(COSIM)/parameters: FORCE
	@mkdir -p $(@D)
	@echo '$(GFLAGS)' | cmp -s - $@ || echo '$(GFLAGS)' > $@

$(COSIM)/sesdtc_cosim.so: $(COSIM_SOURCES) $(COSIM)/parameters Makefile
	rm -rf $(COSIM)/_obj_dir $(COSIM)/.so $@
	cd $(COSIM) && $(NGSPICE) -n -b -- $(VLNGGEN) --x-initial-edge $(GFLAGS) --top-module sesdtc_cosim \
	  $(COSIM_SOURCES) > vlnggen.log 2>&1
	test -f $(COSIM)/.so || { tail -20 $(COSIM)/vlnggen.log; exit 1; }
	grep -q '$(dir $(VLNGGEN))src/verilator_shim.cpp' $(COSIM)/vlnggen.log
	mv $(COSIM)/.so $@

# d_cosim instance in the port order vlnggen chose
$(COSIM)/cosim_nodes.inc: $(COSIM)/sesdtc_cosim.so cosim_nodes.py
	$(PYTHON) cosim_nodes.py $(COSIM)/_obj_dir $@

cosim: $(COSIM)/sesdtc_cosim.so $(COSIM)/cosim_nodes.inc

$(BUILD)/cosim_check/cosim_check: cosim_check.cpp check.h
	mkdir -p $(@D) && $(CXX) -O2 -std=c++17 -o $@ cosim_check.cpp

# Icarus reset test, and the same test on a copy with one register left
# without reset, which must count unknowns
$(BUILD)/reset/reset.vvp: $(SOURCES) reset_tb.sv
	mkdir -p $(@D) && $(IVERILOG) -g2012 -o $@ -s reset_tb $(SOURCES) reset_tb.sv

$(BUILD)/reset_planted/reset.vvp: $(SOURCES) reset_tb.sv reset_planted.patch
	rm -rf $(@D) && mkdir -p $(@D)/rtl
	cp $(SOURCES) $(@D)/rtl/
	cd $(@D) && patch -p1 --quiet < $(CURDIR)/reset_planted.patch
	$(IVERILOG) -g2012 -o $@ -s reset_tb $(addprefix $(@D)/rtl/,$(notdir $(SOURCES))) reset_tb.sv

BINARIES := $(BUILD)/dtc_lms/Vdtc_lms $(BUILD)/dtc_lms_regressor/Vdtc_lms $(BUILD)/phase_tracker/Vphase_tracker \
            $(BUILD)/phase_monitor/Vphase_monitor \
            $(BUILD)/loop_filter/Vloop_filter $(BUILD)/band_search/Vband_search \
            $(BUILD)/sequencer/Vsequencer $(BUILD)/lor_detector/Vlor_detector $(BUILD)/regs/Vregs \
            $(BUILD)/acquisition/Vacquisition_top $(BUILD)/acquisition_gear/Vacquisition_gear \
            $(BUILD)/bandwidth_control/Vbandwidth_control \
            $(BUILD)/closed_loop/Vsesdtc_logic \
            $(BUILD)/system/Vsesdtc_logic $(BUILD)/cosim_check/cosim_check

build: $(BINARIES) cosim $(BUILD)/reset/reset.vvp

# Verilator makes its --Mdir but not the folders above it
$(BINARIES): | $(BUILD)
$(BUILD):
	mkdir -p $@

# One run target a bench, so that a build failure fails only its own bench
.PHONY: $(addprefix run-,$(TESTS))
run-dtc_lms: $(BUILD)/dtc_lms/Vdtc_lms
	$<
run-dtc_lms_regressor: $(BUILD)/dtc_lms_regressor/Vdtc_lms
	$<
run-phase_tracker: $(BUILD)/phase_tracker/Vphase_tracker
	$<
run-phase_monitor: $(BUILD)/phase_monitor/Vphase_monitor
	$<
run-loop_filter: $(BUILD)/loop_filter/Vloop_filter
	$<
run-band_search: $(BUILD)/band_search/Vband_search
	$<
run-sequencer: $(BUILD)/sequencer/Vsequencer
	$<
run-lor_detector: $(BUILD)/lor_detector/Vlor_detector
	$<
run-regs: $(BUILD)/regs/Vregs
	$<
run-acquisition: $(BUILD)/acquisition/Vacquisition_top
	$<
run-acquisition_gear: $(BUILD)/acquisition_gear/Vacquisition_gear
	$<
run-bandwidth_control: $(BUILD)/bandwidth_control/Vbandwidth_control
	$<
run-closed_loop: $(BUILD)/closed_loop/Vsesdtc_logic
	$<
run-system: $(BUILD)/system/Vsesdtc_logic
	$<
run-cosim: cosim $(BUILD)/cosim_check/cosim_check cosim_check.sp
	cp cosim_check.sp $(COSIM)/
	cd $(COSIM) && rm -f cosim_check.vcd && $(NGSPICE) -b cosim_check.sp > ngspice.log 2>&1
	$(BUILD)/cosim_check/cosim_check $(COSIM)/cosim_check.vcd $(foreach p,$(PARAMS),$($(p)))

# reset_unknowns must be printed, and be 0 for the design
run-reset: $(BUILD)/reset/reset.vvp
	$(VVP) -n $< > $(BUILD)/reset/reset.log 2>&1 || { cat $(BUILD)/reset/reset.log; echo "FAIL reset: vvp failed"; exit 1; }
	@cat $(BUILD)/reset/reset.log
	@n=$$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$$/\1/p' $(BUILD)/reset/reset.log); \
	if [ -z "$$n" ]; then echo "FAIL reset: no reset_unknowns line"; exit 1; fi; \
	if [ "$$n" = 0 ]; then echo "PASS reset: reset_unknowns = 0"; else echo "FAIL reset: reset_unknowns = $$n"; exit 1; fi

run-reset_planted: $(BUILD)/reset_planted/reset.vvp
	$(VVP) -n $< > $(BUILD)/reset_planted/reset.log 2>&1 || { cat $(BUILD)/reset_planted/reset.log; echo "FAIL reset_planted: vvp failed"; exit 1; }
	@cat $(BUILD)/reset_planted/reset.log
	@n=$$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$$/\1/p' $(BUILD)/reset_planted/reset.log); \
	if [ -z "$$n" ]; then echo "FAIL reset_planted: no reset_unknowns line"; exit 1; fi; \
	if [ "$$n" -gt 0 ]; then echo "PASS reset_planted: the planted flop gives reset_unknowns = $$n"; \
	else echo "FAIL reset_planted: the planted flop was not counted"; exit 1; fi

# the Icarus reset test on its own
reset:
	@$(MAKE) --no-print-directory run-reset

# A bench that fails to build, crashes or prints no result counts as a failure.
check:
	@mkdir -p $(BUILD); \
	for test in $(TESTS); do \
	  $(MAKE) --no-print-directory run-$$test > $(BUILD)/$$test.log 2>&1; \
	  echo $$? > $(BUILD)/$$test.rc; \
	done; \
	passed=0; failed=0; \
	for test in $(TESTS); do \
	  grep -E '^(PASS|FAIL) ' $(BUILD)/$$test.log; \
	  p=$$(grep -c '^PASS ' $(BUILD)/$$test.log); \
	  f=$$(grep -c '^FAIL ' $(BUILD)/$$test.log); \
	  rc=$$(cat $(BUILD)/$$test.rc); \
	  if [ "$$rc" != 0 ] && [ "$$f" = 0 ]; then echo "FAIL $$test: exit status $$rc, see $(BUILD)/$$test.log"; f=1; fi; \
	  if [ "$$p" = 0 ] && [ "$$f" = 0 ]; then echo "FAIL $$test: no result"; f=1; fi; \
	  passed=$$((passed + p)); failed=$$((failed + f)); \
	done; \
	echo "$$passed passed, $$failed failed"; \
	[ $$failed = 0 ]

clean:
	rm -rf $(BUILD)
