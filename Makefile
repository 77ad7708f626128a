PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS = gm_slice cmfb bias dac comparator divider tgate plate_reset idle_plate
NETLISTS = $(CELLS:%=build/xschem/%.spice)
COSIM = build/cosim/cal_logic_cosim.so
CONFIG = signoff/firgmcal.toml

.PHONY: all netlists cosim test main signoff comp-mismatch cal-mismatch clean

all: netlists cosim

netlists: $(NETLISTS)

# xschem needs a .xschem folder in HOME, and runs one at a time
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@ && grep -q '^\*\*\.subckt $*' $@

cosim: $(COSIM)

# vlnggen names the library after its first argument ending in .v, so the
# wrapper is linked under that name and parsed as SystemVerilog
$(COSIM): rtl/cal_logic.sv rtl/cal_logic_cosim.sv
	@mkdir -p $(@D)
	rm -rf $@ $(@D)/cal_logic_cosim_obj_dir
	ln -sf $(abspath rtl/cal_logic_cosim.sv) $(@D)/cal_logic_cosim.v
	cd $(@D) && ngspice -b -q /usr/local/share/ngspice/scripts/vlnggen -- -sv --top-module cal_logic_cosim cal_logic_cosim.v $(abspath rtl/cal_logic.sv)
	@test -s $@

test: all
	python3 -m pytest -q tests

main: all
	signoff sim $(CONFIG) cal --corner tt --samples 0
	signoff sim $(CONFIG) tone --corner tt --samples 0

signoff: all
	signoff run $(CONFIG)

# longer sweeps than CI runs
comp-mismatch: all
	signoff sim $(CONFIG) comp --corner tt --samples 300

cal-mismatch: all
	signoff sim $(CONFIG) cal --corner tt --samples 30

clean:
	rm -rf build
