# PLOTS
# Every committed plot, redrawn from its run. EYE_RUN is the folder of an ss
# lane run ($SIGNOFF_DIR of signoff sim signoff/ulldq.toml lane --corner
# ss_110C_1v71 --samples 0), which holds lane.dat and model/figures.json.
EYE_RUN ?=
EYE_CORNER := ss_110C_1v71

.PHONY: plots plot-tools plot-eye-run plot-loss plot-training plot-eye

plots: plot-tools plot-eye-run plot-loss plot-training plot-eye

plot-tools:
	@$(PYTHON) -c "import numpy, matplotlib" 2>/dev/null || { \
		echo "plots: numpy or matplotlib is missing (. mk/python_env.sh gives both)"; \
		exit 1; }

plot-eye-run:
	@test -n "$(EYE_RUN)" || { \
		echo "plots: set EYE_RUN to the folder of an ss lane run (signoff sim $(CONFIG) lane --corner $(EYE_CORNER) --samples 0)"; \
		exit 1; }
	@test -f "$(EYE_RUN)/lane.dat" -a -f "$(EYE_RUN)/model/figures.json" || { \
		echo "plots: $(EYE_RUN) holds no lane.dat and model/figures.json, so it is not a lane run that trained on the model"; \
		exit 1; }

# The loss is drawn from the generator only once the committed netlists match it
plot-loss: plot-tools route-check route-elements-check
	OPENBLAS_NUM_THREADS=1 $(PYTHON) channel/plot_loss.py

plot-training: plot-tools
	$(MAKE) --no-print-directory training-trace

plot-eye: plot-tools plot-eye-run
	$(PYTHON) benches/plot_eye.py $(EYE_RUN) --corner $(EYE_CORNER) --out doc/img/eye_ss.png
