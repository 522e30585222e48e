# SCHEMATIC COMPARISON
# Each drawn leaf cell against the netlist of the schematic it replaced, as committed at SCHEMATIC_ORIGIN (the last
# commit with the earlier sheets). netgen compares devices, sizes (held to 1 ppm, mk/netgen_compare.tcl) and
# connections, and the .subckt statement must stay the same, as every deck calls the cells by port order. A cell
# passes only on "Circuits match uniquely" with no property error. `make compare-netlists COMPARE_CELLS=tatrec_ctle`
# compares one cell.

SCHEMATIC_ORIGIN := 313660f
COMPARE ?= build/compare
COMPARE_CELLS ?= $(CELLS)
NETGEN_SETUP := mk/netgen_compare.tcl

# The .subckt line of the loop's cell with its continuation lines, joined
subckt_statement = awk -v cell=$$cell '$$1 == ".subckt" && $$2 == cell {on = 1; printf "%s", $$0; next} \
    on && /^\+/ {printf " %s", substr($$0, 2); next} {on = 0}'

.PHONY: compare-netlists

compare-netlists: export PWD := $(CURDIR)/$(COMPARE)

compare-netlists: $(COMPARE_CELLS:%=build/%.sp)
	@rm -rf $(COMPARE) && mkdir -p $(COMPARE)/old
	@git archive $(SCHEMATIC_ORIGIN) xschem | tar -x -C $(COMPARE)
	@failed=""; for cell in $(COMPARE_CELLS); do \
	    (cd $(COMPARE) && $(XSCHEM_NETLIST) -o old -N $$cell.sp xschem/$$cell.sch) > $(COMPARE)/$$cell.xschem.log 2>&1; \
	    netgen -batch lvs "$(COMPARE)/old/$$cell.sp $$cell" "build/$$cell.sp $$cell" $(NETGEN_SETUP) \
	        $(COMPARE)/$$cell.out > $(COMPARE)/$$cell.log 2>&1; \
	    old_ports=$$($(subckt_statement) $(COMPARE)/old/$$cell.sp); \
	    new_ports=$$($(subckt_statement) build/$$cell.sp); \
	    if ! grep -q "^Final result: Circuits match uniquely" $(COMPARE)/$$cell.out; then \
	        verdict="netlists differ"; \
	    elif grep -q "Property errors were found" $(COMPARE)/$$cell.out; then \
	        verdict="device sizes differ"; \
	    elif [ -z "$$old_ports" ] || [ "$$old_ports" != "$$new_ports" ]; then \
	        verdict="port order differs"; \
	    else \
	        verdict="match"; \
	    fi; \
	    echo "$$cell: $$verdict ($(COMPARE)/$$cell.out)"; \
	    [ "$$verdict" = match ] || failed="$$failed $$cell"; \
	done; \
	[ -z "$$failed" ] || { echo "compare-netlists: no match for$$failed"; exit 1; }

# The whole comparison, kept in doc/runs/compare_netlists.txt with the commit it ran on
.PHONY: compare-netlists-record

compare-netlists-record:
	@mkdir -p doc/runs build
	status=0; $(MAKE) --no-print-directory compare-netlists COMPARE_CELLS="$(CELLS)" > build/compare_netlists.log 2>&1 \
	    || status=$$?; \
	{ echo "commit $$(git rev-parse --short HEAD)"; git status --short xschem mk | sed 's/^/changed /'; \
	  echo "$$ make compare-netlists"; cat build/compare_netlists.log; echo "exit status $$status"; } \
	    > doc/runs/compare_netlists.txt; \
	exit $$status
