# CROSSED CORNERS
# make crossed runs every block bench once at each crossed corner, then the slicer's mismatch
# seeds at the worst crossing, then the clock path. Every run keeps its log, and the target
# fails at the end if any run failed.
CROSSED_CONFIG := benches/crossed.toml
CROSSED_OUT ?= build/crossed
CROSSED_CORNERS := ss_n20C_1v71 ss_n20C_1v89 ff_110C_1v71 ff_025C_1v80_rchigh ss_025C_1v80_rclow
CROSSED_BENCHES := driver ladder slicer odt serialiser deserialiser clk_gate clk_rx
CROSSED_LAST := clock_path
CROSSED_SEED_CORNER ?= ff_025C_1v80_rchigh
CROSSED_SEEDS ?= 2

CROSSED_RUNS := $(foreach b,$(CROSSED_BENCHES),$(foreach c,$(CROSSED_CORNERS),$(CROSSED_OUT)/$(b)/$(c).log))
CROSSED_LAST_RUNS := $(foreach b,$(CROSSED_LAST),$(foreach c,$(CROSSED_CORNERS),$(CROSSED_OUT)/$(b)/$(c).log))
CROSSED_SEED_RUN := $(CROSSED_OUT)/slicer_seeds/$(CROSSED_SEED_CORNER).log

.PHONY: crossed crossed-blocks crossed-clean

crossed: $(CROSSED_RUNS) $(CROSSED_SEED_RUN) $(CROSSED_LAST_RUNS)
	@cat $^ | grep -E '^(run |tree |row |exit |[a-z_]+ [a-z0-9_]+: )' > $(CROSSED_OUT)/summary.txt
	@cat $(CROSSED_OUT)/summary.txt
	@! grep -q '^exit [1-9]' $(CROSSED_OUT)/summary.txt

crossed-blocks: $(CROSSED_RUNS)

# ONE BENCH AT ONE CORNER
# The log is written even when the run fails, so a failed run stays on record and make goes on.
$(CROSSED_OUT)/%.log:
	@mkdir -p $(dir $@)
	@bench=$(word 1,$(subst /, ,$*)); corner=$(word 2,$(subst /, ,$*)); \
	echo "run $$bench $$corner samples 0" > $@; \
	echo "tree $$(git rev-parse --short HEAD) $$(git status --porcelain -- analog levels benches | tr '\n' ' ')" >> $@; \
	signoff sim $(CROSSED_CONFIG) $$bench --corner $$corner --samples 0 -j 1 \
	    --out $(CROSSED_OUT)/$$bench/$$corner >> $@ 2>&1; \
	echo "exit $$? $$bench $$corner" >> $@; \
	tail -n 3 $@

# MISMATCH SEEDS
$(CROSSED_SEED_RUN): $(CROSSED_RUNS)
	@mkdir -p $(dir $@)
	@echo "run slicer $(CROSSED_SEED_CORNER) samples $(CROSSED_SEEDS)" > $@; \
	echo "tree $$(git rev-parse --short HEAD) $$(git status --porcelain -- analog levels benches | tr '\n' ' ')" >> $@; \
	signoff sim $(CROSSED_CONFIG) slicer --corner $(CROSSED_SEED_CORNER) --samples $(CROSSED_SEEDS) -j 1 \
	    --out $(CROSSED_OUT)/slicer_seeds/$(CROSSED_SEED_CORNER) >> $@ 2>&1; \
	echo "exit $$? slicer_seeds $(CROSSED_SEED_CORNER)" >> $@; \
	tail -n 3 $@

$(CROSSED_LAST_RUNS): $(CROSSED_SEED_RUN)

crossed-clean:
	rm -rf $(CROSSED_OUT)

# PAD ABOVE VDDQ
# The driver into route_dq and the ODT at codes 0 and 3, its pad-side devices against the kit's ranges
STRESS_OUT ?= build/stress
STRESS_CORNERS := tt_025C_1v80 ss_110C_1v71 ff_n20C_1v89

.PHONY: stress

stress: $(foreach c,$(STRESS_CORNERS),$(STRESS_OUT)/$(c).log)
	@grep -hE '^(run |exit )' $^
	@! grep -q '^exit [1-9]' $^

$(STRESS_OUT)/%.log:
	@mkdir -p $(dir $@)
	@echo "run driver_stress $* samples 0" > $@; \
	signoff sim $(CROSSED_CONFIG) driver_stress --corner $* --samples 0 -j 1 --out $(STRESS_OUT)/$* >> $@ 2>&1; \
	echo "exit $$? driver_stress $*" >> $@; \
	grep -hE '^(stress_|pad_|gp_after_gn_|route_|cpu_s|worst )' $(STRESS_OUT)/$*/spec/driver_stress/$*/command.log >> $@ \
	    || echo "exit 1 no figures" >> $@; \
	awk '$$1 == "stress_margin_v" && $$3 < 0 { print "exit 1 a pad-side device is outside its range" }' $@ >> $@.tmp; \
	cat $@.tmp >> $@; rm -f $@.tmp
