PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS = gm_slice cmfb bias dac comparator divider tgate load plate_reset idle_plate
NETLISTS = $(CELLS:%=build/xschem/%.spice)
COSIM = build/cosim/cal_logic_cosim.so
CONFIG = signoff/firgmcal.toml

.PHONY: all python netlists cosim layout model plot plots test main signoff logic flow rules comp-mismatch cal-mismatch cal-mismatch-corners crossings noise records-model clean

all: python netlists cosim layout model

# the python packages that the benches, tests and rule scripts import
python: build/python.stamp

build/python.stamp: requirements.txt
	@mkdir -p $(@D)
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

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

model: build/va/gm_slice.osdi

build/va/gm_slice.osdi: va/gm_slice.va
	@mkdir -p $(@D)
	rm -f $@
	openvaf $< -o $@
	@test -s $@

layout: build/layout/core.gds build/lvs/core.spice

# schematic that LVS compares with the drawn core: the leaves as subcircuits, then the levels
CORE_LEAVES = gm_slice cmfb tgate load plate_reset idle_plate
CORE_LEVELS = sampler filter replica core
build/lvs/core.spice: $(CORE_LEAVES:%=build/xschem/%.spice) $(CORE_LEVELS:%=spice/%.spice)
	@mkdir -p $(@D)
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(filter build/xschem/%,$^) > $@
	cat $(filter spice/%,$^) >> $@

# magic leaves stdin open on a script error, so it reads /dev/null and the
# rule fails unless a fresh core.gds appears
build/layout/core.gds: layout/core.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > $(@D)/magic.log 2>&1 || true
	@test -s $@ || { tail -20 $(@D)/magic.log; exit 1; }
	klayout -zz -r layout/extblock.py -rd gds=$@

plot: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@ -rd width=1600

test: all
	python3 -m pytest -q tests
	$(MAKE) rules

main: all
	signoff sim $(CONFIG) cal --corner tt --samples 0
	signoff sim $(CONFIG) tone --corner tt --samples 0

signoff: all
	signoff run $(CONFIG)

# the sequencer's self-checking bench and reset test in Icarus, logs in build/logic
logic:
	python3 benches/logic.py

# the project's own measure of LU.b and the wide-line spacing rules, beside the kit's deck
CORE_GDS = build/layout/core.gds

rules:
	@test -s $(CORE_GDS) || { echo "error: $(CORE_GDS) is missing, so the layout rules cannot run" >&2; exit 1; }
	@status=0; \
	python3 layout/rules/latchup.py $(CORE_GDS) core || status=1; \
	python3 layout/rules/wide_spacing.py $(CORE_GDS) core || status=1; \
	exit $$status

# cal_logic through the kit's OpenROAD flow into build/flow, timed alone at the slow and fast corners
flow:
	python3 flow/run.py

# longer sweeps than CI runs
comp-mismatch: all
	signoff sim $(CONFIG) comp --corner tt --samples 300

cal-mismatch: all
	signoff sim $(CONFIG) cal --corner tt --samples 30 -j 8

# twelve fixed-seed samples calibrated at each corner away from tt, recorded in doc/design_notes.rst
cal-mismatch-corners: all
	signoff run mismatch/firgmcal_mismatch.toml -j 8

# each block's shortest bench and cal at the crossings of the ranges, recorded in doc/design_notes.rst
crossings: all
	signoff run crossings/firgmcal_crossings.toml -j 4

# output noise at the typical calibrated code, an estimate from .noise on the extracted core
noise: all
	signoff sim records/firgmcal_records.toml noise --corner tt --samples 0 -j 1 --out build/signoff/noise

# datasheet curves from a whole run of signoff/firgmcal.toml and the model records in doc/records
RUN ?= build/signoff/firgmcal
plots: python
	python3 doc/plots.py $(RUN)

# the model's code sweep, long spectra and calibration spread, written into doc/records/
RECORDS = records/firgmcal_model.toml

records-model: all
	for corner in tt ss_hot ss_cold ff_cold; do \
		signoff sim $(RECORDS) codes --corner $$corner --samples 0 -j 1 --out build/records/codes_$$corner || exit 1; \
	done
	signoff sim $(RECORDS) linearity --corner tt --samples 0 -j 1 --out build/records/linearity
	signoff sim $(RECORDS) spread --corner tt --samples 2 -j 2 --out build/records/spread

clean:
	rm -rf build
