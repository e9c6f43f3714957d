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


.PHONY: all deps netlist layout layout-png typ test signoff coils trim-table trim-coils cold-start crossings limiter-sweep bank-sweep leakage-fast-hot bench-times pad-budget bank-swing layout-rules abs-max datasheet clean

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
COIL_FACTOR := 0.82

coils: netlist layout
	signoff sim $(CONFIG) rectifier_z --corner typ | tee build/rectifier_z.txt
	$(PYTHON) tools/match.py --factor $(COIL_FACTOR) < build/rectifier_z.txt

# predicted codes at typ, slow_cold and fast_hot with the nominal coils
TRIM_START ?= 7 6 8
# simulations at once in the recorded sweeps
JOBS ?= 4
WIDTH ?= 1

# MODEL
# the production trim (model/trim_tb.sv) runs inside the model bench at each corner; its codes
# with the nominal coils become the trim table, and a miss leaves the table as it was. A stale
# table fails the model bench's row model_trim_code, which is why the exit code is not taken.
MODEL_RUNS := build/model_runs
CORNERS := typ slow_cold fast_hot

MODEL_INPUTS := $(NETLISTS) $(LAYOUTS) $(wildcard model/*.sv benches/char_*.sp spice/*.spice) \
  benches/coils.inc benches/parts.inc benches/tester_pins.inc tools/model_bench.py

$(MODEL_RUNS)/done: $(MODEL_INPUTS)
	@mkdir -p $(MODEL_RUNS)
	rm -f $@
	printf '%s\n' $(CORNERS) | xargs -P 3 -I CORNER sh -c 'signoff sim $(CONFIG) model \
	  --corner CORNER --out $(MODEL_RUNS)/CORNER > $(MODEL_RUNS)/CORNER.txt 2>&1; \
	  ! grep -q "exited with\|gave no value" $(MODEL_RUNS)/CORNER.txt \
	  || { echo "model bench failed at CORNER, see $(MODEL_RUNS)/CORNER.txt"; exit 1; }'
	touch $@

trim-table: $(MODEL_RUNS)/done
	@mkdir -p $(RECORD)
	$(PYTHON) tools/trim_table.py $(MODEL_RUNS) --table benches/trim_table.inc \
	  --record $(RECORD)/trim_procedure.txt

# added capacitance on each RF pin, in 0.25 fF steps, until S11 after trim misses at a corner;
# the budget's point at its corner is then run on transistors by the match bench
PAD_STEP := 0.25e-15

pad-budget: $(MODEL_RUNS)/done
	@mkdir -p $(RECORD)
	for corner in $(CORNERS); do \
	  folder=$(MODEL_RUNS)/$$corner/spec/model/$$corner; \
	  iverilog -g2012 -o $$folder/pad.vvp model/lobrect.sv model/trim_tb.sv || exit 1; \
	  (cd $$folder && vvp -n pad.vvp +tables=. +corner=$$corner +pad_step=$(PAD_STEP) \
	    +lcoil=$$(sed -n 's/^\.param lcoil = //p' $(CURDIR)/benches/coils.inc)) \
	    > $$folder/pad.txt || exit 1; \
	done
	$(PYTHON) tools/pad_budget.py $(foreach corner,$(CORNERS),--corner $(corner) \
	  $(MODEL_RUNS)/$(corner)/spec/model/$(corner)/pad.csv) > $(RECORD)/pad_budget.txt
	set -- $$(sed -n 's/^check: //p' $(RECORD)/pad_budget.txt); \
	signoff sim $(CONFIG) match --corner $$1 --at $$2 --at $$3 --out build/pad_check \
	  >> $(RECORD)/pad_budget.txt
	cat $(RECORD)/pad_budget.txt

# the bank's C and Q per code under the trim swing, beside the AC bench at the same corner
bank-swing: $(MODEL_RUNS)/done
	@mkdir -p $(RECORD)
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) bank --corner $$corner --out build/bank_ac/$$corner > /dev/null || exit 1; \
	done
	$(PYTHON) tools/bank_swing.py $(foreach corner,$(CORNERS),--corner $(corner) \
	  build/bank_ac/$(corner)/spec/bank/$(corner)/run.log \
	  $(MODEL_RUNS)/$(corner)/spec/model/$(corner)/bank_swing.csv) > $(RECORD)/bank_swing.txt
	cat $(RECORD)/bank_swing.txt

# PLOTS
layout-png: layout
	for cell in $(DRAWN); do $(PYTHON) tools/layout_png.py build/layout/$$cell.gds doc/$$cell.png 400; done

# LAYOUT RULES
# LU.b and the wide-line spaces measured on the drawn cells, for the layout record
LAYER_MAP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

layout-rules: layout
	@mkdir -p $(RECORD)
	$(KLAYOUT_PYTHON) tools/layout_rules.py --layer-map $(LAYER_MAP) $(LAYOUTS) > $(RECORD)/layout_rules.txt
	cat $(RECORD)/layout_rules.txt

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

# the transistors' own search around the start codes, nominal coils and then -10 and +10 %; the
# scaled coils' outputs lie up to 45 mV from the table's precharge, so their codes run longer
trim-coils: netlist layout
	@mkdir -p $(RECORD)
	$(PYTHON) tools/trim_sweep.py --start $(TRIM_START) --jobs $(JOBS) --width $(WIDTH) \
	  --record $(RECORD)/trim_search.txt
	$(PYTHON) tools/trim_sweep.py --start $(TRIM_START) --coil-scale 0.9 1.1 --jobs $(JOBS) \
	  --width $(WIDTH) --cycles 2700 --record $(RECORD)/trim_coils_scaled.txt
	cat $(RECORD)/trim_search.txt $(RECORD)/trim_coils_scaled.txt > $(RECORD)/trim_coils.txt
	cat $(RECORD)/trim_coils.txt

cold-start: netlist layout
	@mkdir -p $(RECORD)
	$(PYTHON) tools/cold_start.py --power -17 --coil-scale 1 0.9 --jobs $(JOBS) \
	  --record $(RECORD)/cold_start.txt

# sensitivity, match and start-up at the crossings, kept out of signoff/ so that CI does not run them
crossings: JOBS = 3
crossings: netlist layout
	@mkdir -p $(RECORD)
	$(PYTHON) tools/crossings.py --config sweeps/crossings.toml --jobs $(JOBS) --record $(RECORD)/crossings.txt

leakage-fast-hot: netlist layout
	signoff sim $(CONFIG) leakage --corner fast_hot

# one signoff sim per bench and corner, JOBS at a time
bench-times: netlist layout
	$(PYTHON) tools/bench_times.py --config $(CONFIG) --jobs $(JOBS) --out $(RECORD)

clean:
	rm -rf build
