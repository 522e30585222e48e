# CLOCK GENERATOR RUNS
# The ring, recentring and code-step benches at the three locked corners, one record each in doc/runs/. The first
# records were made when the ring deck still held the recentring and pump runs and took 24 to 30 minutes a corner,
# with CLOCK_CONFIG=benches/crossed.toml, whose limit is 40 minutes.

CLOCK_RUNS := build/runs/clock
CLOCK_CONFIG ?= signoff/tatrec.toml

.PHONY: clock-corners

clock-corners: netlist
	$(call record,clock_corners_ring,signoff sim $(CLOCK_CONFIG) ring --corner tt$(comma)ss$(comma)ff -j 3 --out $(CLOCK_RUNS)/ring)
	$(call record,clock_corners_ringcodes,signoff sim signoff/tatrec.toml ringcodes --corner tt$(comma)ss$(comma)ff -j 3 --out $(CLOCK_RUNS)/ringcodes)
	$(call record,clock_corners_ringstep,signoff sim $(CLOCK_CONFIG) ringstep --corner tt$(comma)ss$(comma)ff -j 3 --out $(CLOCK_RUNS)/ringstep)
