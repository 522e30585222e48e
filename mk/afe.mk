# AFE RUNS
# Both targets keep a record of every run in doc/runs/, failures too, and exit with the first failing status.

AFE_RUNS := build/afe
CROSSED_CORNERS := ss_cold,ff_hot,tt_wcs,tt_bcs,ss_bcs,ff_wcs
CROSSED_BENCHES := bias ring ringstep detector sampler ctle ctle_offset retimer

.PHONY: ctle-common-mode crossed

# The netlists behind a record are named by the commit, the files changed since, and a checksum of each.
define netlist_stamp
{ echo "commit $$(git rev-parse --short HEAD)"; git status --short xschem spice | sed 's/^/changed /'; \
  md5sum build/*.sp | sed 's/^/netlist /'; echo; }
endef

# INPUT COMMON MODE
ctle-common-mode: netlist
	@mkdir -p doc/runs $(AFE_RUNS)
	command="signoff sim signoff/tatrec.toml ctle --corner tt,ss,ff --at vcm=0.7,0.8,0.9 -j 2 --out $(AFE_RUNS)/common_mode"; \
	status=0; $$command > $(AFE_RUNS)/common_mode.log 2>&1 || status=$$?; \
	{ $(netlist_stamp); echo "$$ $$command"; cat $(AFE_RUNS)/common_mode.log; echo "exit status $$status"; } \
	    > doc/runs/ctle_common_mode.txt; \
	exit $$status

# CROSSED CORNERS
# One record a bench in doc/runs/crossed_BENCH.txt. The mismatch benches take 30 samples at each crossing, the others
# one nominal run. `make crossed CROSSED_BENCHES="ring ringstep"` runs some of them.
crossed: netlist layout
	@mkdir -p doc/runs $(AFE_RUNS)/crossed
	result=0; \
	for bench in $(CROSSED_BENCHES); do \
	    case $$bench in ctle_offset|sampler) samples=30 ;; *) samples=0 ;; esac; \
	    command="signoff sim benches/crossed.toml $$bench --corner $(CROSSED_CORNERS) --samples $$samples -j 3 --out $(AFE_RUNS)/crossed/$$bench"; \
	    status=0; $$command > $(AFE_RUNS)/crossed/$$bench.log 2>&1 || status=$$?; \
	    { $(netlist_stamp); echo "$$ $$command"; cat $(AFE_RUNS)/crossed/$$bench.log; \
	      echo "exit status $$status"; } > doc/runs/crossed_$$bench.txt; \
	    [ $$status -eq 0 ] || [ $$result -ne 0 ] || result=$$status; \
	done; \
	exit $$result
