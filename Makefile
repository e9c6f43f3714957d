PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lobrect_rectifier lobrect_capbank lobrect_limiter lobrect_storage
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/lobrect.toml
CORNER ?= typ

.PHONY: all netlist typ test signoff clean

all: netlist

netlist: $(NETLISTS)

# xschem runs started together need their own undo store, or some exit with no netlist
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $<
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "no netlist for $*"; rm -f $@; exit 1; }

clean:
	rm -rf build
