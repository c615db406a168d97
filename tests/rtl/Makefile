# Logic testbenches: make -C tests/rtl
ROOT    := $(abspath ../..)
RTL     := $(ROOT)/rtl
BUILD   ?= $(ROOT)/build/rtl
TESTS   := dtc_lms phase_tracker loop_filter closed_loop closed_loop_cells cosim

VERILATOR ?= verilator
NGSPICE   ?= ngspice
VLNGGEN   ?= /usr/local/share/ngspice/scripts/vlnggen
PYTHON    ?= python3
VFLAGS    := --cc --exe --build -j 2 -Wall -Wno-fatal --x-initial-edge \
             -CFLAGS "-O2 -std=c++17" -CFLAGS -I$(CURDIR)

# closed loop and cosim presets, also passed to the C++ side
FCW      ?= 22656
BAND     ?= 64
FINE0    ?= 2048
K0       ?= 308603
ALPHA    ?= 13
RHO      ?= 8
ACQ_GAIN ?= 4
MU_SHIFT ?= 14
LMS_EN   ?= 1
R_R0     ?= 0
PARAMS   := FCW BAND FINE0 K0 ALPHA RHO ACQ_GAIN MU_SHIFT LMS_EN R_R0
GFLAGS   := $(foreach p,$(PARAMS),-G$(p)=$($(p)))
DFLAGS   := $(foreach p,$(PARAMS),-CFLAGS -DP_$(p)=$($(p)))

.PHONY: all build check clean cosim FORCE
all: check

$(BUILD)/dtc_lms/Vdtc_lms: $(RTL)/dtc_lms.sv dtc_lms_test.cpp check.h
	$(VERILATOR) $(VFLAGS) -GK0=307200 --Mdir $(@D) --top-module dtc_lms $(RTL)/dtc_lms.sv $(CURDIR)/dtc_lms_test.cpp

$(BUILD)/phase_tracker/Vphase_tracker: $(RTL)/phase_tracker.sv phase_tracker_test.cpp check.h
	$(VERILATOR) $(VFLAGS) -GR_R0=5504 -GK0=307583 -CFLAGS -DP_R_R0=5504 -CFLAGS -DP_K0=307583 \
	  --Mdir $(@D) --top-module phase_tracker $(RTL)/phase_tracker.sv $(CURDIR)/phase_tracker_test.cpp

$(BUILD)/loop_filter/Vloop_filter: $(RTL)/loop_filter.sv loop_filter_test.cpp check.h
	$(VERILATOR) $(VFLAGS) -GFINE0=2048 --Mdir $(@D) --top-module loop_filter $(RTL)/loop_filter.sv $(CURDIR)/loop_filter_test.cpp

LOOP_SOURCES := $(RTL)/phase_tracker.sv $(RTL)/loop_filter.sv $(RTL)/dtc_lms.sv $(RTL)/loop_cosim.sv

$(BUILD)/closed_loop/Vloop_cosim: $(LOOP_SOURCES) closed_loop_test.cpp check.h Makefile
	$(VERILATOR) $(VFLAGS) $(GFLAGS) $(DFLAGS) -CFLAGS -DP_PROP_STEP=10e3 \
	  --Mdir $(@D) --top-module loop_cosim $(LOOP_SOURCES) $(CURDIR)/closed_loop_test.cpp

# The same loop with 24 cells of 5 kHz either side, a quarter fine LSB a toggle
CELLS_GFLAGS := $(subst -GALPHA=$(ALPHA),-GALPHA=24,$(GFLAGS))
CELLS_DFLAGS := $(subst -DP_ALPHA=$(ALPHA),-DP_ALPHA=24,$(DFLAGS))

$(BUILD)/closed_loop_cells/Vloop_cosim: $(LOOP_SOURCES) closed_loop_test.cpp check.h Makefile
	$(VERILATOR) $(VFLAGS) $(CELLS_GFLAGS) $(CELLS_DFLAGS) -CFLAGS -DP_PROP_STEP=5e3 \
	  --Mdir $(@D) --top-module loop_cosim $(LOOP_SOURCES) $(CURDIR)/closed_loop_test.cpp

# d_cosim library, built with the stock shim. vlnggen names its output after
# the first .v argument, so with .sv sources it writes ".so", which is renamed
# here. The shim reads port bits with an int shift, so every port of loop_cosim
# must be 32 bits or less. ngspice runs with -n so that no .spiceinit can put
# another shim on the sourcepath, and the log must show the stock one.
COSIM_DIR ?= $(BUILD)/cosim
COSIM     := $(abspath $(COSIM_DIR))

# rebuilt whenever the parameters change
$(COSIM)/parameters: FORCE
	@mkdir -p $(@D)
	@echo '$(GFLAGS)' | cmp -s - $@ || echo '$(GFLAGS)' > $@

$(COSIM)/loop_cosim.so: $(LOOP_SOURCES) $(COSIM)/parameters Makefile
	rm -rf $(COSIM)/_obj_dir $(COSIM)/.so $@
	cd $(COSIM) && $(NGSPICE) -n -b -- $(VLNGGEN) --x-initial-edge $(GFLAGS) --top-module loop_cosim $(LOOP_SOURCES) > vlnggen.log 2>&1
	test -f $(COSIM)/.so || { tail -20 $(COSIM)/vlnggen.log; exit 1; }
	grep -q '$(dir $(VLNGGEN))src/verilator_shim.cpp' $(COSIM)/vlnggen.log
	mv $(COSIM)/.so $@

# d_cosim instance in the port order vlnggen chose
$(COSIM)/cosim_nodes.inc: $(COSIM)/loop_cosim.so cosim_nodes.py
	$(PYTHON) cosim_nodes.py $(COSIM)/_obj_dir $@

cosim: $(COSIM)/loop_cosim.so $(COSIM)/cosim_nodes.inc

$(BUILD)/cosim_check/cosim_check: cosim_check.cpp check.h
	mkdir -p $(@D) && $(CXX) -O2 -std=c++17 -o $@ cosim_check.cpp

BINARIES := $(BUILD)/dtc_lms/Vdtc_lms $(BUILD)/phase_tracker/Vphase_tracker \
            $(BUILD)/loop_filter/Vloop_filter $(BUILD)/closed_loop/Vloop_cosim \
            $(BUILD)/closed_loop_cells/Vloop_cosim $(BUILD)/cosim_check/cosim_check

build: $(BINARIES) cosim

# Verilator makes its --Mdir but not the folders above it
$(BINARIES): | $(BUILD)
$(BUILD):
	mkdir -p $@

# One run target a bench, so that a build failure fails only its own bench
.PHONY: $(addprefix run-,$(TESTS))
run-dtc_lms: $(BUILD)/dtc_lms/Vdtc_lms
	$<
run-phase_tracker: $(BUILD)/phase_tracker/Vphase_tracker
	$<
run-loop_filter: $(BUILD)/loop_filter/Vloop_filter
	$<
run-closed_loop: $(BUILD)/closed_loop/Vloop_cosim
	$<
run-closed_loop_cells: $(BUILD)/closed_loop_cells/Vloop_cosim
	$<
run-cosim: cosim $(BUILD)/cosim_check/cosim_check cosim_check.sp
	cp cosim_check.sp $(COSIM)/
	cd $(COSIM) && rm -f cosim_check.vcd && $(NGSPICE) -b cosim_check.sp > ngspice.log 2>&1
	$(BUILD)/cosim_check/cosim_check $(COSIM)/cosim_check.vcd $(foreach p,$(PARAMS),$($(p)))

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
