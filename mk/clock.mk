# CLOCK PATH
# clock-compose composes every delay code at full rate and range 0 from the
# unit weights of the clock_units bench and compares it with a full sweep.
CLOCK_BUILD := build/clock/$(CORNER)

.PHONY: clock-path clock-units clock-compose

clock-path:
	signoff sim benches/blocks.toml clock_path --corner $(CORNER) --samples 0

clock-units:
	signoff sim benches/blocks.toml clock_units --corner $(CORNER) --samples 0

clock-compose:
	rm -rf $(CLOCK_BUILD)
	signoff sim benches/blocks.toml clock_units --corner $(CORNER) --samples 0 -j 1 --out $(CLOCK_BUILD)/units
	signoff sim benches/blocks.toml clock_sweep --corner $(CORNER) --samples 0 -j 1 --out $(CLOCK_BUILD)/sweep
	$(PYTHON) benches/clock_compose.py $(CLOCK_BUILD)/units/spec/clock_units/$(CORNER)/run.log \
		$(CLOCK_BUILD)/sweep/spec/clock_sweep/$(CORNER)/run.log | tee $(CLOCK_BUILD)/compose.txt
