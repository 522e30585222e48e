# MODEL FITS
# The model bench at the three locked corners; its block fits become the logic bench's cases. About 40 CPU minutes.

FIT_RUNS := build/runs/fits

.PHONY: fits training-plot

fits: netlist layout
	$(call record,model_fits,signoff sim signoff/tatrec.toml model --corner tt$(comma)ss$(comma)ff -j 3 --out $(FIT_RUNS))
	PYTHONPATH=. $(PYTHON) benches/record_fits.py $(FIT_RUNS) tt ss ff

# The training trace is drawn from the tt run of the last `make fits`.
training-plot:
	$(PYTHON) benches/plot_training.py $(FIT_RUNS)/spec/model/tt
