PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/ihp-sg13g2
PYTHON ?= python3
LEAVES := sb_opamp sb_sru sb_sru4 sb_master sb_ramp sb_comp sb_dclatch sb_bias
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
# The analog benches run sb_ctrl event-driven in Icarus through d_cosim; Yosys maps it to kit cells.
logic: build/logic/sb_ctrl_cosim.vvp build/logic/sb_ctrl.v

CELL_VERILOG := $(KIT)/libs.ref/sg13g2_stdcell/verilog
build/logic/sb_ctrl_cosim.vvp: benches/logic/sb_ctrl_cosim.sv rtl/sb_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -gno-specify -o $@ -s sb_ctrl_cosim $^ $(CELL_VERILOG)/sg13g2_udp.v $(CELL_VERILOG)/sg13g2_stdcell.v

# Yosys scripts do not expand $$PDK_ROOT, so the Liberty is linked under build/logic.
build/logic/sb_ctrl.v: rtl/sb_ctrl.sv synth/sb_ctrl.ys
	@mkdir -p $(@D)
	ln -sf $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/logic/stdcell_typ.lib
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -s synth/sb_ctrl.ys

# WHOLE CIRCUIT AT TYPICAL
sim: all
	signoff sim signoff/sandbar.toml whole --corner tt

# Centre frequency on transistors, from the biquad fit of the whole circuit at typical.
f0: all
	signoff sim signoff/sandbar.toml whole --corner tt | grep -E 'f0_khz|q =|gain_db'

# One bench at one corner while designing: make bench BENCH=master CORNER=slow
BENCH ?= whole
CORNER ?= tt
bench: all
	signoff sim signoff/sandbar.toml $(BENCH) --corner $(CORNER)

test: all
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
