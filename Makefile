PYTHON ?= python3
CONFIG := signoff/ulldq.toml
CORNER ?= tt_025C_1v80

.PHONY: all route test lane lane-standin sweep signoff clean

all: route

# ROUTE NETLISTS
route: channel/route.spice channel/route_13db.spice

channel/route.spice channel/route_13db.spice: channel/gen_route.py
	$(PYTHON) channel/gen_route.py

# TESTS
test:
	$(PYTHON) -m unittest discover -s tests -v

# LANE
lane:
	signoff sim $(CONFIG) lane --corner $(CORNER) --samples 0

lane-standin:
	ULLDQ_STANDIN=all signoff sim $(CONFIG) lane --corner $(CORNER) --samples 0

sweep:
	$(PYTHON) benches/sweep_codes.py --corner $(CORNER)

# SIGN-OFF
signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
