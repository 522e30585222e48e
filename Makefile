# TATREC receive lane

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

CELLS := tatrec_term tatrec_bias tatrec_ctle tatrec_slice tatrec_cp tatrec_idac \
         tatrec_ring tatrec_clkbuf tatrec_div2 tatrec_retimer
NETLISTS := $(CELLS:%=build/%.sp)
XSCHEM_FILES := $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc

.PHONY: all venv netlist schematic-plot channel layout layout-plot plots test signoff pending check lane model logic flow clean

all: netlist

# PYTHON
# signoff starts the benches as `python3`, so the venv leads PATH in every recipe.
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(CURDIR)/$(VENV)/bin/python3

venv: $(VENV)/requirements.txt

$(VENV)/requirements.txt: requirements.txt
	rm -rf $(VENV)
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

# NETLISTS
# The recorded targets in mk/ depend on netlist alone, so it brings the venv with it.
netlist: $(NETLISTS) | venv

# The kit's xschemrc reads PWD, which is unset when make starts from a bare environment (env -i).
build/%.sp: export PWD := $(CURDIR)

# xschem exits 0 on a broken hierarchy and writes a missing symbol as a comment, so both are checked
XSCHEM_NETLIST := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

build/%.sp: xschem/%.sch $(XSCHEM_FILES)
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM_NETLIST) -o build -N $*.sp.tmp $<
	grep -q '^\.subckt $* ' build/$*.sp.tmp
	! grep -n 'IS MISSING' build/$*.sp.tmp
	mv build/$*.sp.tmp $@

# SCHEMATIC PLOT
# xschem writes SVG without a display, and rsvg-convert (librsvg2-bin) renders it.
schematic-plot: doc/plots/ctle_schematic.png

doc/plots/ctle_schematic.png: export PWD := $(CURDIR)

doc/plots/ctle_schematic.png: xschem/tatrec_ctle.sch
	@mkdir -p build
	xschem -q -x --rcfile xschem/xschemrc --tcl 'set dark_colorscheme 0' --svg --plotfile build/ctle_schematic.svg $<
	rsvg-convert -b white build/ctle_schematic.svg -o $@

# LAYOUT
# Magic exits 0 when its script fails, so the GDS is removed first and must be there afterwards.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# KLayout's module is in the system Python, not in the venv.
PYTHON_EXE ?= /usr/bin/python3

layout: build/layout/tatrec_slice.gds

build/layout/tatrec_slice.gds: layout/tatrec_slice.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/tatrec_slice.log 2>&1 < /dev/null
	@grep '^slice:' build/layout/tatrec_slice.log || true
	@test -s $@ || { tail -20 build/layout/tatrec_slice.log; exit 1; }

layout-plot: build/layout/tatrec_slice.gds
	$(PYTHON_EXE) layout/plot_layout.py

# CHANNEL
channel: spice/tatrec_channel.sp

spice/tatrec_channel.sp: spice/channel_gen.py | venv
	$(PYTHON) spice/channel_gen.py

# PLOTS
# The eye is drawn from the waveforms of the last `make lane` (mk/datasheet.mk).
plots: doc/plots/channel_loss.png eye-plot

doc/plots/channel_loss.png: benches/plot_channel.py spice/tatrec_channel.sp | venv
	$(PYTHON) benches/plot_channel.py

# TESTS
test: netlist venv
	$(PYTHON) -m pytest -q tests

# The verdict's exit code is kept, so the open list is printed on a failing run too.
# The slice's configuration and that of the crossed corners run beside the lane's; their reports follow the lane's.
signoff: netlist layout venv
	signoff run signoff/tatrec_slice.toml > build/signoff_slice.log 2>&1 & slice=$$!; \
	signoff run signoff/tatrec_pvt.toml > build/signoff_pvt.log 2>&1 & pvt=$$!; \
	status=0; signoff run signoff/tatrec.toml || status=$$?; \
	wait $$slice || status=$$?; \
	wait $$pvt || status=$$?; \
	echo "== signoff/tatrec_slice.toml"; cat build/signoff_slice.log; \
	echo "== signoff/tatrec_pvt.toml"; cat build/signoff_pvt.log; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

check: test signoff

# ONE BENCH AT TYPICAL
lane: netlist layout venv
	signoff sim signoff/tatrec.toml lane --corner tt

model: netlist layout venv
	signoff sim signoff/tatrec.toml model --corner tt

logic: venv
	signoff sim signoff/tatrec.toml logic

flow: venv
	signoff sim signoff/tatrec.toml flow

clean:
	rm -rf build

# RECORDED RUNS
# A comma inside a $(call) argument is written $(comma).
comma := ,

# $(call record,NAME,COMMAND) runs a signoff command, writes what it printed and its table to doc/runs/NAME.txt,
# failures too, and keeps its exit status.
define record
@mkdir -p doc/runs build/runs
status=0; $(2) > build/runs/$(1).log 2>&1 || status=$$?; \
{ echo "$$ $(2)"; cat build/runs/$(1).log; echo "exit status $$status"; } > doc/runs/$(1).txt; \
exit $$status
endef

# BLOCK TARGETS
include $(wildcard mk/*.mk)

# The plots of mk/ run Python without a netlist.
eye-plot margin-plot training-plot: venv
