# DATASHEET RUNS
# Block powers at tt for the energy table, and the CTLE eye plots drawn from lane runs.

DATASHEET_RUNS := build/runs/datasheet
EYE_CORNER ?= tt
EYE_RUN ?= build/signoff/tatrec.sim.lane/spec/lane/$(EYE_CORNER)

.PHONY: block-power eye-plot

# Each bench loads its block as in the lane; the detector holds one extracted slice.
block-power: netlist layout
	$(call record,block_power_tt,signoff sim signoff/tatrec.toml ctle retimer ring detector --corner tt -j 2 --out $(DATASHEET_RUNS)/block_power)

eye-plot:
	$(PYTHON) benches/plot_eye.py $(EYE_RUN) $(EYE_CORNER)
