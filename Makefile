# Adaptive-clock digital LDO: build the controller model, run the benches

SIGNOFF ?= signoff
PYTHON  ?= python3
CORNER  ?= tt
RTL     := rtl/dldo_ctrl.sv rtl/dldo_ctrl_cosim.v
COSIM   := build/ctrl/dldo_ctrl_cosim.so
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
COMP    := build/gds/comp.gds
LAYOUTS := $(COMP)

.PHONY: all ctrl loop lint test pytest signoff clean layout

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

lint:
	verilator --lint-only -Wall --top-module dldo_ctrl_cosim $(RTL)

loop: ctrl
	$(SIGNOFF) sim signoff/dldo.toml loop --corner $(CORNER)

sim-%: ctrl
	$(SIGNOFF) sim signoff/dldo.toml $* --corner $(CORNER)

layout: $(LAYOUTS)

# The layout scripts run in build/gds, so the files they write stay there.
$(COMP): build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1 \
	    || (cat $*.log; exit 1)
	test -s $@ || (cat build/gds/$*.log; echo "Magic made no $@"; exit 1)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: ctrl
	@set -e; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "== signoff run $$config"; $(SIGNOFF) run $$config; done

test: lint pytest signoff

clean:
	rm -rf build
