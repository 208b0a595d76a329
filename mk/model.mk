# LINK MODEL
# RTL_DIR and MODEL_BUILD may point at a patched copy of the logic and its own build folder.
RTL_DIR ?= rtl
MODEL_BUILD ?= build/model
MODEL_CXX ?= g++
MODEL_CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
ROUTE_SOURCE ?= model/route.cpp
VERILATOR_ROOT_DIR := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)

MODEL_CORE := json figures channel margin link
MODEL_RUN := scenario cases main
MODEL_HEADERS := $(wildcard model/*.hpp)
MODEL_VERILATED := $(MODEL_BUILD)/obj_dir/Vulldq_logic__ALL.a
MODEL_CORE_OBJECTS := $(MODEL_CORE:%=$(MODEL_BUILD)/obj/%.o)
MODEL_RUN_OBJECTS := $(MODEL_RUN:%=$(MODEL_BUILD)/obj/%.o) $(MODEL_BUILD)/obj/route.o \
	$(MODEL_BUILD)/obj/logic_verilated.o

.PHONY: model model-test model-deemphasis training-trace

model: $(MODEL_BUILD)/ulldq_model

$(MODEL_VERILATED): $(wildcard $(RTL_DIR)/*.sv)
	mkdir -p $(MODEL_BUILD)
	verilator --cc --build -j 1 -O3 --top-module ulldq_logic --Mdir $(MODEL_BUILD)/obj_dir $(RTL_DIR)/*.sv

$(MODEL_BUILD)/obj/%.o: model/%.cpp $(MODEL_HEADERS)
	mkdir -p $(MODEL_BUILD)/obj
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel -c $< -o $@

$(MODEL_BUILD)/obj/route.o: $(ROUTE_SOURCE) model/route.hpp
	mkdir -p $(MODEL_BUILD)/obj
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel -c $< -o $@

# Verilator's own headers are not clean under -Wextra
$(MODEL_BUILD)/obj/logic_verilated.o: model/logic_verilated.cpp $(MODEL_HEADERS) $(MODEL_VERILATED)
	mkdir -p $(MODEL_BUILD)/obj
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel -I$(MODEL_BUILD)/obj_dir -isystem $(VERILATOR_ROOT_DIR)/include \
		-isystem $(VERILATOR_ROOT_DIR)/include/vltstd -c $< -o $@

$(MODEL_BUILD)/ulldq_model: $(MODEL_CORE_OBJECTS) $(MODEL_RUN_OBJECTS) $(MODEL_VERILATED)
	$(MODEL_CXX) $(MODEL_CORE_OBJECTS) $(MODEL_RUN_OBJECTS) $(MODEL_VERILATED) \
		$(MODEL_BUILD)/obj_dir/libverilated.a -lpthread -o $@

$(MODEL_BUILD)/model_test: $(MODEL_CORE_OBJECTS) $(MODEL_BUILD)/obj/test_model.o
	$(MODEL_CXX) $^ -o $@

$(MODEL_BUILD)/obj/test_model.o: tests/model/test_model.cpp $(MODEL_HEADERS)
	mkdir -p $(MODEL_BUILD)/obj
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel -c $< -o $@

model-test: $(MODEL_BUILD)/model_test
	$(MODEL_BUILD)/model_test tests/cases/model

# The de-emphasis code with the largest margin at ss, for the register's reset value
model-deemphasis: model
	python3 benches/model_figures.py --corner ss_110C_1v71 --out $(MODEL_BUILD)/figures_ss.json
	python3 benches/model.py --deemphasis $(MODEL_BUILD)/figures_ss.json

# Codes and sequencer state of one bring-up at tt, drawn for the logic notes
training-trace: model
	$(MODEL_BUILD)/ulldq_model trace --figures model/figures_tt.json --route channel/route_elements.txt \
		--out $(MODEL_BUILD)/training_trace_tt.csv
	$(PYTHON) benches/plot_training.py $(MODEL_BUILD)/training_trace_tt.csv --out doc/img/training_trace.png \
		--title "Bring-up of one slice at tt_025C_1v80, 1.6 Gb/s"
