# CLOCK GENERATOR RUNS
# The bias, ring, recentring and code-step benches at the three locked corners, one record each in doc/runs/. About 160 CPU
# minutes, nearly an hour on three cores.

CLOCK_RUNS := build/runs/clock

.PHONY: clock-corners

clock-corners: netlist
	$(call record,clock_corners_bias,signoff sim signoff/tatrec.toml bias --corner tt$(comma)ss$(comma)ff -j 3 --out $(CLOCK_RUNS)/bias)
	$(call record,clock_corners_ring,signoff sim signoff/tatrec.toml ring --corner tt$(comma)ss$(comma)ff -j 3 --out $(CLOCK_RUNS)/ring)
	$(call record,clock_corners_ringcodes,signoff sim signoff/tatrec.toml ringcodes --corner tt$(comma)ss$(comma)ff -j 3 --out $(CLOCK_RUNS)/ringcodes)
	$(call record,clock_corners_ringstep,signoff sim signoff/tatrec.toml ringstep --corner tt$(comma)ss$(comma)ff -j 3 --out $(CLOCK_RUNS)/ringstep)
