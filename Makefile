# Adaptive-clock digital LDO: build the controller model, run the benches

SIGNOFF ?= signoff
PYTHON  ?= python3
CORNER  ?= tt
RTL     := rtl/dldo_ctrl.sv rtl/dldo_ctrl_cosim.v
COSIM   := build/ctrl/dldo_ctrl_cosim.so
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PREAMP  := build/gds/preamp_stage1.gds build/gds/preamp_stage2.gds build/gds/preamp_oneshot.gds
COMP    := build/gds/comp.gds
LAYOUTS := build/gds/vco.gds $(COMP) $(PREAMP)

.PHONY: all ctrl loop lint test pytest signoff layout pictures extra crossings clean

all: ctrl loop

ctrl: $(COSIM)

# vlnggen names the library after the first Verilog file and builds in the
# current folder, so it runs inside build/ctrl.
$(COSIM): $(RTL)
	rm -rf build/ctrl && mkdir -p build/ctrl
	cd build/ctrl && ngspice -- vlnggen -Wall --top-module dldo_ctrl_cosim \
	    $(abspath rtl/dldo_ctrl_cosim.v) $(abspath rtl/dldo_ctrl.sv) > vlnggen.log 2>&1 \
	    || (cat vlnggen.log; exit 1)
	test -s $@ || (cat build/ctrl/vlnggen.log; echo "vlnggen made no $@"; exit 1)

layout: $(LAYOUTS)

# The VCO script writes its GDS from the project's root.
build/gds/vco.gds: layout/vco.tcl layout/extblock.py
	mkdir -p build/gds && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/vco.log 2>&1 \
	    || (cat build/gds/vco.log; exit 1)
	test -s $@ || (cat build/gds/vco.log; echo "magic made no $@"; exit 1)

# The preamplifier and comparator scripts run in build/gds, so the files they
# write stay there.
$(PREAMP) $(COMP): build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1 \
	    || (cat $*.log; exit 1)
	test -s $@ || (cat build/gds/$*.log; echo "Magic made no $@"; exit 1)

$(PREAMP): layout/preamp_procs.tcl

# Layout pictures of the README, written by layout/picture.py
pictures: layout
	klayout -zz -r layout/picture.py -rd out=doc/preamp_layout.png -rd cells="$(PREAMP)"
	klayout -zz -r layout/picture.py -rd out=doc/vco_layout.png -rd cells="build/gds/vco.gds"
	klayout -zz -r layout/picture.py -rd out=doc/comp_layout.png -rd cells="$(COMP)"

lint:
	verilator --lint-only -Wall --top-module dldo_ctrl_cosim $(RTL)

loop: ctrl
	$(SIGNOFF) sim signoff/dldo.toml loop --corner $(CORNER)

sim-%: ctrl
	$(SIGNOFF) sim signoff/dldo.toml $* --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: ctrl layout
	@set -e; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "== signoff run $$config"; $(SIGNOFF) run $$config; done

test: lint pytest signoff

clean:
	rm -rf build

# Longer runs outside CI, whose figures are recorded in the documents
extra: ctrl layout
	$(SIGNOFF) run runs/extra.toml

crossings: ctrl layout
	$(SIGNOFF) run runs/crossings.toml
