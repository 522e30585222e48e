# LANE RUNS
# Each target keeps its record in doc/runs/, failures too, and exits with the run's status. A lane run takes
# 20 to 40 CPU minutes.

LANE_RUNS := build/lane-runs
# lane benches side by side; each takes up to eight cores while it measures its blocks
LANE_JOBS ?= 2

.PHONY: lane-common-mode lane-mismatch-ss lane-code-offset

lane-common-mode: netlist
	$(call record,lane_common_mode,signoff sim signoff/tatrec.toml lane --corner tt$(comma)ss$(comma)ff --at vcm=0.7$(comma)0.9 -j $(LANE_JOBS) --out $(LANE_RUNS)/common_mode)

# Each deck of the bench draws its own mismatch, so the ring at the handed codes is not the lane's own ring.
lane-mismatch-ss: netlist
	$(call record,lane_mismatch_ss,signoff sim signoff/tatrec.toml lane --corner ss --samples 2 -j $(LANE_JOBS) --out $(LANE_RUNS)/mismatch_ss)

lane-code-offset: netlist
	$(call record,lane_code_offset,signoff sim signoff/tatrec.toml lane --corner tt --at code_offset=1 --out $(LANE_RUNS)/code_offset)

# SAMPLING PHASE SCAN
# A short open-loop probe of the lane's own ring at the handed codes, then eight open-loop lane runs at the fine code
# trimmed by its error, with the data delayed across one UI, MARGIN_JOBS (default 4) at once. The recorded run took
# 41 minutes with the block runs.
.PHONY: margin-scan margin-plot

margin-scan: netlist
	$(call record,margin_scan_tt,signoff sim signoff/tatrec.toml margin --corner tt --out $(LANE_RUNS)/margin)

margin-plot:
	$(PYTHON) benches/plot_margin.py $(LANE_RUNS)/margin/spec/margin/tt
