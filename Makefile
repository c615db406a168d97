# sesdtc: blocks, logic, benches and sign-off

CORNER ?= tt_0p70v_25c
CONFIG := signoff/sesdtc.toml
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: all build lint rtl-tests-build model model-run test loop loop-behavioural loop-transistors \
        cycles model-wire2 wire-load-study model-params logic-bench bench dco-char dco-dnl outbuf-duty signoff plots clean timestep crossings \
        spur-sweep spur-sweep-all spur-plot mismatch-corners mismatch-estimate

all: build model-run

build: lint rtl-tests-build model

# logic
lint:
	mkdir -p build
	verilator --lint-only -Wall --top-module sesdtc_logic $(RTL)
	verilator --lint-only -Wall --top-module sesdtc_cosim $(RTL)
	TMPDIR=/tmp yosys -q -p "read_slang $(RTL); synth -top sesdtc_logic; stat" > build/yosys.log 2>&1 || \
	  (cat build/yosys.log; exit 1)

rtl-tests-build:
	$(MAKE) -C tests/rtl build

# loop model, and its run at one corner on the committed parameter file
model:
	$(MAKE) -C model

model-run: model
	mkdir -p build/model/$(CORNER)
	build/model/sesdtc_model report --params model/params/$(CORNER).params --out build/model/$(CORNER)

# tests of the logic and of the measurement code
test:
	$(MAKE) -C tests/rtl
	$(MAKE) -C model test
	python3 -m pytest -q tests

# fractional spur of the model over FCW 20 to 24 on a corner's committed parameter file
CORNERS := tt_0p70v_25c ss_0p665v_125c ff_0p735v_m40c

spur-sweep: model
	python3 tools/spur_sweep.py model/params/$(CORNER).params build/spur-sweep/$(CORNER)

spur-sweep-all: model
	$(foreach corner,$(CORNERS),python3 tools/spur_sweep.py model/params/$(corner).params build/spur-sweep/$(corner) &&) true

spur-plot:
	python3 tools/plot_spur.py doc/img/spur_sweep.png "loop model on schematic block parameters, FCW 20 to 24, seed 1, calibrated over 4,000,000 cycles" \
	  $(foreach corner,$(CORNERS),$(corner)=build/spur-sweep/$(corner)/spur.csv)

# benches, one corner at a time
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

loop-behavioural:
	signoff sim $(CONFIG) loop_behavioural --corner $(CORNER) --out build/loop-behavioural/$(CORNER)

# runs that do not fit the CI budget: the whole transistor loop and the model at doubled wire loads

loop-transistors:
	signoff sim $(CONFIG) loop_transistors --corner $(CORNER) --out build/loop-transistors/$(CORNER)

cycles:
	signoff sim $(CONFIG) cycles --corner $(CORNER) --out build/cycles/$(CORNER)

model-wire2:
	signoff sim $(CONFIG) model_any --corner $(CORNER) --at wire_cap=3e-16 --out build/model-wire2/$(CORNER)

# every bench a row uses at doubled wire loads, beside the dtc runs CI makes there (wire-load
# notes); run with make -j4 -k
WIRE2_BENCHES := dco loop cycles model_any

wire-load-study: $(addprefix wire2-,$(WIRE2_BENCHES))

wire2-%:
	mkdir -p build/wire2
	signoff sim $(CONFIG) $* --corner $(CORNER) --at wire_cap=3e-16 --out build/wire2/$*/$(CORNER) \
	  > build/wire2/$*-$(CORNER).log 2>&1 || (tail -5 build/wire2/$*-$(CORNER).log; exit 1)

# model bench with every band of FCW 20 to 24, whose parameter file at each corner is committed
# in model/params
model-params:
	signoff sim $(CONFIG) model_range --corner $(CORNER) --out build/model-params/$(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the mismatch bench's seeds at the slow and the fast corner, outside CI
mismatch-corners: model
	signoff sim $(CONFIG) mismatch --corner ss_0p665v_125c --out build/mismatch/ss_0p665v_125c
	signoff sim $(CONFIG) mismatch --corner ff_0p735v_m40c --out build/mismatch/ff_0p735v_m40c

# the DTC's INL with mismatch from each device's delay sensitivity
mismatch-estimate:
	signoff sim $(CONFIG) mismatch_estimate --corner $(CORNER) --out build/mismatch-estimate/$(CORNER)

# the DCO's band nearest the target (fine gain, kick, drift, fine room, power), outside CI
dco-char:
	signoff sim $(CONFIG) dco_char --corner $(CORNER) --out build/dco-char/$(CORNER)

# the fine DNL at the large carries with long holds, outside CI
dco-dnl:
	signoff sim $(CONFIG) dco_dnl --corner $(CORNER) --out build/dco-dnl/$(CORNER)

# ckout's duty cycle on the DCO, its bias and the output buffer at 5.5 GHz; WIRE_CAP=3e-16 doubles the wire loads
WIRE_CAP ?= 1.5e-16

outbuf-duty:
	signoff sim $(CONFIG) outbuf_duty --corner $(CORNER) --at wire_cap=$(WIRE_CAP) --out build/outbuf-duty/$(CORNER)-$(WIRE_CAP)

# logic bench around the model and the Icarus reset test
logic-bench:
	python3 benches/logic.py

signoff:
	signoff run $(CONFIG)

# maximum-step convergence at the typical and slow corners, written to doc/timestep.rst
timestep:
	rm -rf build/timestep
	-signoff sim $(CONFIG) timestep --corner tt_0p70v_25c --out build/timestep/tt
	-signoff sim $(CONFIG) timestep --corner ss_0p665v_125c --out build/timestep/ss
	python3 benches/timestep.py --doc doc/timestep.rst build/timestep/tt build/timestep/ss

# block benches at the corner crossings, written to doc/crossings_table.rst
crossings:
	python3 benches/crossings.py --doc doc/crossings_table.rst

# committed figures: the model at one corner, and the settling runs of the last signoff run
LOCK_RUN ?= signoff run $(CONFIG) on $(shell git rev-parse --short HEAD)

plots:
	python3 tools/plot_noise.py build/model/$(CORNER)/phase_noise.csv doc/img/phase_noise.png "loop model on $(CORNER) block parameters (schematic), FCW 21+1/256, seed 1"
	python3 tools/plot_lock.py doc/img/lock_transient.png \
	  "settling runs of the loop bench, FCW 22+1/8 from 15 ps late ($(LOCK_RUN); schematic and Verilated RTL, fitted oscillator and counter)" \
	  $(foreach corner,$(CORNERS),$(corner)=build/signoff/sesdtc/spec/loop/$(corner)/timing_error.csv)

clean:
	rm -rf build
