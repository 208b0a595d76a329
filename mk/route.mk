CXX ?= g++
ROUTE_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Wpedantic

.PHONY: route-elements-check route-tool route-test figures

# ROUTE ELEMENT LIST
route-elements-check:
	mkdir -p build/route
	OPENBLAS_NUM_THREADS=1 $(PYTHON) channel/gen_route.py --out build/route
	diff -q build/route/route_elements.txt channel/route_elements.txt

# C++ ROUTE
build/model/route.o: model/route.cpp model/route.hpp
	mkdir -p build/model
	$(CXX) $(ROUTE_CXXFLAGS) -c -o $@ model/route.cpp

build/model/route_tool: model/route_tool.cpp model/route.hpp build/model/route.o
	$(CXX) $(ROUTE_CXXFLAGS) -o $@ model/route_tool.cpp build/model/route.o

route-tool: build/model/route_tool

route-test: build/model/route_tool
	$(PYTHON) -m unittest discover -s tests -p 'test_route*.py' -v

# BLOCK FIGURES FOR THE MODEL
figures:
	$(PYTHON) benches/model_figures.py --corner tt_025C_1v80 --out model/figures_tt.json
