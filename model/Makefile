# Loop model: make -C model, make -C model test
ROOT      := $(abspath ..)
RTL_DIR   ?= $(ROOT)/rtl
BUILD     ?= $(ROOT)/build/model
VERILATOR ?= verilator
CXX       ?= g++
CXXFLAGS  ?= -O2
TESTS_DIR := $(ROOT)/tests/model

RTL_ABS   := $(abspath $(RTL_DIR))
RTL       := $(sort $(wildcard $(RTL_ABS)/*.sv))
VROOT     := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
OBJ       := $(BUILD)/obj
INCLUDES  := -Iinclude -isystem $(OBJ)/Vsesdtc_logic -isystem $(OBJ)/Vsesdtc_logic_preset -isystem $(VROOT)/include -isystem $(VROOT)/include/vltstd
FLAGS     := $(CXXFLAGS) -std=c++17 -Wall -Wextra -pthread $(INCLUDES)

SOURCES   := params noise spectrum linear_loop loop scenarios
OBJECTS   := $(addprefix $(BUILD)/,$(addsuffix .o,$(SOURCES)))
LIBRARY   := $(BUILD)/libsesdtc_model.a
BINARY    := $(BUILD)/sesdtc_model
TEST      := $(BUILD)/model_test

.PHONY: all lib test clean
all: $(BINARY)
lib: $(LIBRARY)

# The logic is verilated from RTL_DIR; a change of folder rebuilds it.
$(shell mkdir -p $(BUILD) && (echo '$(RTL_ABS)' | cmp -s - $(BUILD)/rtl_dir || echo '$(RTL_ABS)' > $(BUILD)/rtl_dir))

# Two builds of the same logic: its own reset values, and the preset bit set
# at reset (CTRL_RESET 0xF), which is how a loop starts from preset codes.
VERILATE = @test -n "$(RTL)" || { echo "no SystemVerilog in $(RTL_ABS)"; exit 1; }; \
	rm -rf $(OBJ)/$(1) && mkdir -p $(OBJ) && \
	$(VERILATOR) --cc --build -j 2 --x-initial-edge -Wno-fatal -Wno-lint -Wno-style -O3 $(2) \
	  -CFLAGS "$(CXXFLAGS) -std=c++17" --Mdir $(OBJ)/$(1) --prefix $(1) --top-module sesdtc_logic $(RTL) \
	  > $(BUILD)/$(1).log 2>&1 || { tail -30 $(BUILD)/$(1).log; exit 1; }

LOGIC := $(OBJ)/Vsesdtc_logic/Vsesdtc_logic__ALL.a $(OBJ)/Vsesdtc_logic_preset/Vsesdtc_logic_preset__ALL.a

$(OBJ)/Vsesdtc_logic/Vsesdtc_logic__ALL.a: $(RTL) $(BUILD)/rtl_dir Makefile
	$(call VERILATE,Vsesdtc_logic,)

$(OBJ)/Vsesdtc_logic_preset/Vsesdtc_logic_preset__ALL.a: $(RTL) $(BUILD)/rtl_dir Makefile
	$(call VERILATE,Vsesdtc_logic_preset,-GCTRL_RESET=15)

$(BUILD)/%.o: src/%.cpp include/sesdtc_model.h $(LOGIC)
	$(CXX) $(FLAGS) -c -o $@ $<

# one archive holding the model, the verilated logic and the Verilator runtime
$(LIBRARY): $(OBJECTS) $(LOGIC)
	rm -rf $@ $(BUILD)/archive && mkdir -p $(BUILD)/archive/cold $(BUILD)/archive/preset && \
	  cd $(BUILD)/archive/cold && ar x $(OBJ)/Vsesdtc_logic/Vsesdtc_logic__ALL.a && \
	  cd $(BUILD)/archive/preset && ar x $(OBJ)/Vsesdtc_logic_preset/Vsesdtc_logic_preset__ALL.a && \
	  cd $(BUILD)/archive && ar x $(OBJ)/Vsesdtc_logic/libverilated.a && \
	  ar rcs $@ $(OBJECTS) $(BUILD)/archive/*.o $(BUILD)/archive/cold/*.o $(BUILD)/archive/preset/*.o

$(BINARY): $(BUILD)/main.o $(LIBRARY)
	$(CXX) $(FLAGS) -o $@ $^ -latomic

$(TEST): $(TESTS_DIR)/model_test.cpp $(TESTS_DIR)/check.h include/sesdtc_model.h $(LIBRARY)
	$(CXX) $(FLAGS) -I$(TESTS_DIR) -o $@ $< $(LIBRARY) -latomic

test: $(TEST)
	cd $(ROOT) && $(TEST)

clean:
	rm -rf $(BUILD)
