# LANE RUNS
# Each target keeps its record in doc/runs/, failures too, and exits with the run's status. A lane run takes
# 20 to 40 CPU minutes.

LANE_RUNS := build/lane-runs
# lane benches side by side; each takes up to eight cores while it measures its blocks
LANE_JOBS ?= 2

# $(call lane_figures,RECORD,FOLDER,CORNERS) adds every figure of the lane bench's logs to doc/runs/RECORD.txt.
define lane_figures
@for corner in $(3); do echo; echo "every figure at $$corner ($(2)/spec/lane/$$corner/command.log):"; \
    grep -E '^[a-z0-9_]+ = ' $(2)/spec/lane/$$corner/command.log || exit 1; done >> doc/runs/$(1).txt
endef

.PHONY: lane-common-mode lane-mismatch-ss lane-code-offset lane-start-phase-ss lane-ring-in-deck lane-pvt

lane-common-mode: netlist layout
	$(call record,lane_common_mode,signoff sim signoff/tatrec.toml lane --corner tt$(comma)ss$(comma)ff --at vcm=0.7$(comma)0.9 -j $(LANE_JOBS) --out $(LANE_RUNS)/common_mode)

# Each deck of the bench draws its own mismatch, so in a mismatch sample the lane deck times its own ring at the
# handed codes and moves them by the error before the PRBS7 (in_deck figures).
lane-mismatch-ss: netlist layout
	$(call record,lane_mismatch_ss,signoff sim signoff/tatrec.toml lane --corner ss --samples 2 -j $(LANE_JOBS) --out $(LANE_RUNS)/mismatch_ss)

lane-code-offset: netlist layout
	$(call record,lane_code_offset,signoff sim signoff/tatrec.toml lane --corner tt --at code_offset=1 --out $(LANE_RUNS)/code_offset)

# The ring released half a UI later than in the CI runs, so the loop must pull in from the other side of the eye.
# 60 more bits keep 127 compared after a pull-in of up to eight words.
lane-start-phase-ss: netlist layout
	$(call record,lane_start_phase_ss,signoff sim signoff/tatrec.toml lane --corner ss --at ring_delay_ps=200 --at prbs_bits=254 --out $(LANE_RUNS)/start_phase_ss)

# The lane deck's own ring at the handed codes, timed with the driver parked, beside the block deck's ring check.
lane-ring-in-deck: netlist layout
	$(call record,lane_ring_in_deck,signoff sim signoff/tatrec.toml lane --corner tt --at in_deck=1 --out $(LANE_RUNS)/ring_in_deck)

# The lane bench at the crossed corners of signoff/tatrec_pvt.toml: blocks, fit, the controller's lock from reset on
# the model, the codes found and the PRBS7 on the whole transistor lane.
# signoff prints the first 30 figures of a run, so every figure of each corner's log is added to the record.
lane-pvt: netlist layout
	$(call record,lane_pvt,signoff sim signoff/tatrec_pvt.toml lane --corner ss_cold$(comma)ff_hot -j $(LANE_JOBS) --out $(LANE_RUNS)/pvt)
	$(call lane_figures,lane_pvt,$(LANE_RUNS)/pvt,ss_cold ff_hot)

# SAMPLING PHASE SCAN
# A short open-loop probe of the lane's own ring at the handed codes, then eight open-loop lane runs at the fine code
# trimmed by its error, with the data delayed across one UI, MARGIN_JOBS (default 4) at once. The recorded run took
# 41 minutes with the block runs.
.PHONY: margin-scan margin-plot

margin-scan: netlist layout
	$(call record,margin_scan_tt,signoff sim signoff/tatrec.toml margin --corner tt --out $(LANE_RUNS)/margin)

margin-plot:
	$(PYTHON) benches/plot_margin.py $(LANE_RUNS)/margin/spec/margin/tt
