PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/ihp-sg13g2
PYTHON ?= python3
LEAVES := sb_opamp sb_sru sb_master sb_ramp sb_comp sb_dclatch sb_bias
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile $(KIT)/libs.tech/xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists logic sim f0 bench test clean

all: netlists logic build/netlist/leaves.spice

netlists: $(NETLISTS)

# SCHEMATICS
# xschem exits 1 without a netlist where HOME has no .xschem folder.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

build/netlist/leaves.spice: $(NETLISTS)
	@printf '.include %s\n' $(NETLISTS) > $@

# LOGIC
logic: build/logic/sb_ctrl.spice build/logic/run_state.ic

build/logic/run_state.ic: build/logic/sb_ctrl.spice synth/run_state.py
	$(PYTHON) synth/run_state.py $< xdut.xctrl $@

# Yosys scripts do not expand $$PDK_ROOT, so the Liberty is linked under build/logic.
build/logic/sb_ctrl.spice: rtl/sb_ctrl.sv synth/sb_ctrl.ys synth/spice_netlist.py
	@mkdir -p $(@D)
	ln -sf $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/logic/stdcell_typ.lib
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -s synth/sb_ctrl.ys
	$(PYTHON) synth/spice_netlist.py build/logic/sb_ctrl.json $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice $@

# WHOLE CIRCUIT AT TYPICAL
sim: all
	$(PYTHON) -m sandbar.run whole --corner tt --out build/sim/whole/tt

# Centre frequency on transistors, from the whole circuit's phase at 100 kHz.
f0: all
	$(PYTHON) -m sandbar.run whole --corner tt --out build/sim/whole/tt | grep -E 'f0_khz|gain_db'

# One bench at one corner while designing: make bench BENCH=master CORNER=slow
BENCH ?= whole
CORNER ?= tt
bench: all
	$(PYTHON) -m sandbar.run $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)/$(CORNER)

test: all
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
