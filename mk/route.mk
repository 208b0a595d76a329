CXX ?= g++
ROUTE_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Wpedantic

.PHONY: route-elements-check route-tool route-test figures

# ROUTE ELEMENT LIST
route-elements-check: route-generated
	diff -q build/route/route_elements.txt channel/route_elements.txt

# C++ ROUTE
# The tool links the model's own route object, which is compiled with -Wpedantic too
build/model/route_tool: model/route_tool.cpp model/route.hpp build/model/obj/route.o
	$(CXX) $(ROUTE_CXXFLAGS) -o $@ model/route_tool.cpp build/model/obj/route.o

route-tool: build/model/route_tool

route-test: build/model/route_tool
	$(PYTHON) -m unittest discover -s tests -p 'test_route*.py' -v

# BLOCK FIGURES FOR THE MODEL
figures:
	$(PYTHON) benches/model_figures.py --corner tt_025C_1v80 --out model/figures_tt.json
