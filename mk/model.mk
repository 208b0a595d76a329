# LINK MODEL
MODEL_CXX ?= g++
MODEL_CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
ROUTE_SOURCE ?= model/route.cpp
VERILATOR_ROOT_DIR := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)

MODEL_CORE := json figures channel margin link
MODEL_RUN := scenario cases main
MODEL_HEADERS := $(wildcard model/*.hpp)
MODEL_VERILATED := build/model/obj_dir/Vulldq_logic__ALL.a
MODEL_CORE_OBJECTS := $(MODEL_CORE:%=build/model/obj/%.o)
MODEL_RUN_OBJECTS := $(MODEL_RUN:%=build/model/obj/%.o) build/model/obj/route.o \
	build/model/obj/logic_verilated.o

.PHONY: model model-test model-deemphasis training-trace

model: build/model/ulldq_model

$(MODEL_VERILATED): $(wildcard rtl/*.sv)
	mkdir -p build/model
	verilator --cc --build -j 1 -O3 --top-module ulldq_logic --Mdir build/model/obj_dir rtl/*.sv

build/model/obj/%.o: model/%.cpp $(MODEL_HEADERS)
	mkdir -p build/model/obj
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel -c $< -o $@

build/model/obj/route.o: $(ROUTE_SOURCE) model/route.hpp
	mkdir -p build/model/obj
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Wpedantic -Imodel -c $< -o $@

# Verilator's own headers are not clean under -Wextra
build/model/obj/logic_verilated.o: model/logic_verilated.cpp $(MODEL_HEADERS) $(MODEL_VERILATED)
	mkdir -p build/model/obj
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel -Ibuild/model/obj_dir -isystem $(VERILATOR_ROOT_DIR)/include \
		-isystem $(VERILATOR_ROOT_DIR)/include/vltstd -c $< -o $@

build/model/ulldq_model: $(MODEL_CORE_OBJECTS) $(MODEL_RUN_OBJECTS) $(MODEL_VERILATED)
	$(MODEL_CXX) $(MODEL_CORE_OBJECTS) $(MODEL_RUN_OBJECTS) $(MODEL_VERILATED) \
		build/model/obj_dir/libverilated.a -lpthread -o $@

build/model/model_test: $(MODEL_CORE_OBJECTS) build/model/obj/test_model.o
	$(MODEL_CXX) $^ -o $@

build/model/obj/test_model.o: tests/model/test_model.cpp $(MODEL_HEADERS)
	mkdir -p build/model/obj
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel -c $< -o $@

model-test: build/model/model_test
	build/model/model_test tests/cases/model

# The de-emphasis code with the largest margin at ss, for the register's reset value
model-deemphasis: model
	python3 benches/model_figures.py --corner ss_110C_1v71 --out build/model/figures_ss.json
	python3 benches/model.py --deemphasis build/model/figures_ss.json

# Codes and sequencer state of one bring-up at tt, drawn for the logic notes
training-trace: model
	build/model/ulldq_model trace --figures model/figures_tt.json --route channel/route_elements.txt \
		--out build/model/training_trace_tt.csv
	$(PYTHON) benches/plot_training.py build/model/training_trace_tt.csv --out doc/img/training_trace.png \
		--title "Bring-up of one slice at tt_025C_1v80, 1.6 Gb/s"
