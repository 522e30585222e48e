# CLOCK GENERATOR RUNS
# The ring and code-step benches at the three locked corners, one record each in doc/runs/. About 90 CPU minutes.
# The ring deck takes about 25 minutes at tt, more than the 20 that signoff/tatrec.toml allows it, so
# CLOCK_CONFIG=benches/crossed.toml runs the same benches at the same corners with 40.

CLOCK_RUNS := build/runs/clock
CLOCK_CONFIG ?= signoff/tatrec.toml

.PHONY: clock-corners

clock-corners: netlist
	$(call record,clock_corners_ring,signoff sim $(CLOCK_CONFIG) ring --corner tt$(comma)ss$(comma)ff -j 3 --out $(CLOCK_RUNS)/ring)
	$(call record,clock_corners_ringstep,signoff sim $(CLOCK_CONFIG) ringstep --corner tt$(comma)ss$(comma)ff -j 3 --out $(CLOCK_RUNS)/ringstep)
