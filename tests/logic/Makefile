# Logic bench around the loop model: make -C tests/logic, make -C tests/logic run
ROOT        := $(abspath ../..)
BUILD       ?= $(ROOT)/build/logic_bench
MODEL_BUILD ?= $(BUILD)/model
RTL_DIR     ?= $(ROOT)/rtl
CXX         ?= g++
CXXFLAGS    ?= -O2

LIBRARY := $(MODEL_BUILD)/libsesdtc_model.a
BENCH   := $(BUILD)/logic_bench

.PHONY: all run FORCE
all: $(BENCH)

# the model's own Makefile decides what to rebuild, from this tree's rtl/ and model/
$(LIBRARY): FORCE
	$(MAKE) -C $(ROOT)/model lib BUILD=$(abspath $(MODEL_BUILD)) RTL_DIR=$(abspath $(RTL_DIR))

$(BENCH): logic_bench.cpp $(ROOT)/model/include/sesdtc_model.h $(LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -std=c++17 -Wall -Wextra -pthread -I$(ROOT)/model/include -o $@ logic_bench.cpp $(LIBRARY) -latomic

run: $(BENCH)
	cd $(ROOT) && $(BENCH)
