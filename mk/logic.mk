LOGIC_RTL := $(wildcard rtl/ulldq_*.sv)

.PHONY: lint reset logic-tests

# LOGIC
lint:
	verilator --lint-only -Wall --top-module ulldq_logic $(LOGIC_RTL)

reset:
	SIGNOFF_DIR=$${SIGNOFF_DIR:-build/reset} bash benches/reset.sh

logic-tests:
	mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -o build/logic/train_tb.vvp -s train_tb tests/logic/train_tb.sv $(LOGIC_RTL)
	vvp -n build/logic/train_tb.vvp
