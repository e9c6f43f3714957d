PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lobrect_rectifier lobrect_capbank lobrect_limiter lobrect_storage
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DRAWN := lobrect_rectifier lobrect_capbank lobrect_limiter
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG := signoff/lobrect.toml
CORNER ?= typ
RECORD := build/sweeps


.PHONY: all deps netlist layout layout-png typ test signoff coils trim-table trim-coils cold-start limiter-sweep bank-sweep leakage-fast-hot bench-times abs-max datasheet clean

all: netlist layout

netlist: $(NETLISTS)

layout: $(LAYOUTS)

# xschem runs started together need their own undo store, or some exit with no netlist
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $<
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "no netlist for $*"; rm -f $@; exit 1; }

# LAYOUT
# each script draws its cell in the current folder and writes CELL.mag and CELL.gds
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath $<) > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "no layout for $*, see $(@D)/$*.log"; exit 1; }

# Magic writes rppd without EXTBlock, so the limiter's GDS gets it from a KLayout pass
build/layout/lobrect_limiter.gds: layout/lobrect_limiter.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath $<) > lobrect_limiter.log 2>&1 < /dev/null
	@test -s $@ || { echo "no layout for lobrect_limiter, see $(@D)/lobrect_limiter.log"; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# MAIN RUN
typ: netlist layout
	signoff sim $(CONFIG) function --corner $(CORNER)

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

test: deps netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	signoff run $(CONFIG)

# GENERATED BENCH PARTS
# coils below the exact L match, so that the bank trims both ways at every corner
COIL_FACTOR := 0.83

coils: netlist layout
	signoff sim $(CONFIG) rectifier_z --corner typ | tee build/rectifier_z.txt
	$(PYTHON) tools/match.py --factor $(COIL_FACTOR) < build/rectifier_z.txt

# predicted codes at typ, slow_cold and fast_hot with the nominal coils
TRIM_START ?= 7 6 8
# simulations at once in the recorded sweeps
JOBS ?= 4
WIDTH ?= 1

trim-table: netlist layout
	@mkdir -p $(RECORD)
	$(PYTHON) tools/trim_sweep.py --start $(TRIM_START) --jobs $(JOBS) --width $(WIDTH) \
	  --table benches/trim_table.inc --record $(RECORD)/trim_table.txt

# PLOTS
layout-png: layout
	for cell in $(DRAWN); do $(PYTHON) tools/layout_png.py build/layout/$$cell.gds doc/$$cell.png 400; done

# DATASHEET
# sign-off run that the tables and plots come from; PLOT_FLAGS=--model makes the model bench's
# curves a must, and DATASHEET_FLAGS fills the {model_*} placeholders (--set model_NAME=TEXT)
RUN ?= build/signoff/lobrect
PLOT_FLAGS ?=
DATASHEET_FLAGS ?=

datasheet:
	$(PYTHON) tools/symbol_png.py doc/lobrect_symbol.png
	$(PYTHON) tools/plots.py $(RUN) --out doc $(PLOT_FLAGS)
	$(PYTHON) tools/datasheet.py $(RUN) --abs-max $(RECORD)/abs_max.txt $(DATASHEET_FLAGS)

# RECORDED SWEEPS
# |Vgs| rating of the lv devices, SG13G2 Process Specification Rev. 1.2, section 2
LV_RATING := 1.65
ABS_MAX_POWERS ?= -14 -13 -12 -10 -5 0
ABS_MAX_JOBS ?= 3
# --reuse keeps the runs already in build/abs_max
ABS_MAX_FLAGS ?=

abs-max: netlist layout
	@mkdir -p $(RECORD)
	$(PYTHON) tools/abs_max.py --power $(ABS_MAX_POWERS) --rating $(LV_RATING) --jobs $(ABS_MAX_JOBS) \
	  --out build/abs_max --record $(RECORD)/abs_max.txt $(ABS_MAX_FLAGS)

limiter-sweep: netlist layout
	@mkdir -p $(RECORD)
	signoff sim $(CONFIG) limiter_dc --corner typ > $(RECORD)/limiter_dc.txt
	signoff sim $(CONFIG) limiter_dc --corner slow_cold >> $(RECORD)/limiter_dc.txt
	signoff sim $(CONFIG) limiter_dc --corner fast_hot >> $(RECORD)/limiter_dc.txt
	signoff sim $(CONFIG) limiter_dc --corner slow_cold --at temp=85 >> $(RECORD)/limiter_dc.txt
	signoff sim $(CONFIG) limiter_dc --corner fast_hot --at temp=-25 >> $(RECORD)/limiter_dc.txt
	grep '^limiter_dc' $(RECORD)/limiter_dc.txt

bank-sweep: netlist layout
	@mkdir -p $(RECORD)
	signoff sim $(CONFIG) bank --corner typ > $(RECORD)/bank.txt
	signoff sim $(CONFIG) bank --corner slow_cold >> $(RECORD)/bank.txt
	grep '^bank' $(RECORD)/bank.txt

# the nominal coils are the trim table's own search, run again only when its inputs change; a
# miss leaves the table as it was but still writes the record
$(RECORD)/trim_table.txt: benches/coils.inc benches/parts.inc $(NETLISTS) $(LAYOUTS)
	-$(MAKE) trim-table
	@test -s $@ || { echo "no record from the trim table"; exit 1; }

# the scaled coils' outputs lie up to 45 mV from the table's precharge, so their codes run longer
trim-coils: netlist layout $(RECORD)/trim_table.txt
	$(PYTHON) tools/trim_sweep.py --start $(TRIM_START) --coil-scale 0.9 1.1 --jobs $(JOBS) \
	  --width $(WIDTH) --cycles 2700 --record $(RECORD)/trim_coils_scaled.txt
	cat $(RECORD)/trim_table.txt $(RECORD)/trim_coils_scaled.txt > $(RECORD)/trim_coils.txt
	cat $(RECORD)/trim_coils.txt

cold-start: netlist layout
	@mkdir -p $(RECORD)
	$(PYTHON) tools/cold_start.py --power -17 --coil-scale 1 0.9 --jobs $(JOBS) \
	  --record $(RECORD)/cold_start.txt

leakage-fast-hot: netlist layout
	signoff sim $(CONFIG) leakage --corner fast_hot

# one signoff sim per bench and corner, JOBS at a time
bench-times: netlist layout
	$(PYTHON) tools/bench_times.py --config $(CONFIG) --jobs $(JOBS) --out $(RECORD)

clean:
	rm -rf build
