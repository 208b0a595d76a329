PYTHON ?= python3
CONFIG := signoff/ulldq.toml
CORNER ?= tt_025C_1v80

.PHONY: all route route-generated route-check test lane lane-standin check-wake-slip check-reference-run signoff clean

all: route-check route-elements-check model route-tool

# ROUTE NETLISTS
route:
	OPENBLAS_NUM_THREADS=1 $(PYTHON) channel/gen_route.py

# Phony, so the generator runs on every make, and once for both checks
route-generated:
	mkdir -p build/route
	OPENBLAS_NUM_THREADS=1 $(PYTHON) channel/gen_route.py --out build/route

route-check: route-generated
	diff -q build/route/route.spice channel/route.spice
	diff -q build/route/route_13db.spice channel/route_13db.spice

# TESTS
test: model route-tool
	$(PYTHON) -m unittest discover -s tests -v
	$(MAKE) --no-print-directory model-test
	$(MAKE) --no-print-directory lint

# LANE
lane:
	signoff sim $(CONFIG) lane --corner $(CORNER) --samples 0

# The stand-in lane has no model behind it, so it runs on given codes.
STANDIN_CODES ?= {"de": 1, "ref_even": 32, "ref_odd": 32, "delay": 70, "range": 0, "duty": 0}

lane-standin:
	ULLDQ_STANDIN=all ULLDQ_CODES='$(STANDIN_CODES)' signoff sim $(CONFIG) lane --corner $(CORNER) --samples 0


# BLOCK BENCHES
bench-%:
	signoff sim benches/blocks.toml $* --corner $(CORNER) --samples 0

# WAKE SLIP CASE
# The logic bench's case of one RX byte-clock edge dropped in idle, alone,
# failing unless the locked checker flags the slip.
check-wake-slip: model
	mkdir -p build/logic
	build/model/ulldq_model case --name bclk_rx_drop --figures model/figures_tt.json \
		--route channel/route_elements.txt | tee build/logic/wake_slip.log
	grep -q '^case bclk_rx_drop: pass' build/logic/wake_slip.log

check-reference-run: model
	mkdir -p build/logic
	build/model/ulldq_model case --name lossy_route --figures model/figures_tt.json \
		--route channel/route_elements.txt | tee build/logic/reference_run.log
	grep -q '^case lossy_route: pass' build/logic/reference_run.log

# SIGN-OFF
signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

# WORKSTREAM TARGETS
include $(wildcard mk/*.mk)
