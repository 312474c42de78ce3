# singlerampadc: build, simulate and sign off.
#   make netlist   xschem leaves -> netlist/*.spice (committed; the first line names the generator)
#   make rtl       zc_align for the transistor benches' d_cosim (Icarus)
#   make model     the real-number model of the converter (Icarus), for the model and sine64 benches
#   make sim       the staircase at typical on transistors (and its five mismatch samples), with a PNG of codes
#                  against input
#   make cases     over-range inputs (+-130 % of full scale) and steps back into range, at typical
#   make rates     the converter at 5, 10, 20, 40 MS/s and clock stopped, power and energy per conversion
#   make sine64    the 64-sample coherent sine on transistors and on the model at typical
#   make linearity the model's INL, DNL, spectrum and ENOB at each corner: doc/model_records.rst and its PNGs
#   make layout    stage_core drawn by Magic (layout/stage_core.tcl): build/layout/*.gds and doc/stage_core_layout.png
#   make test      the project's own tests (measurement code, plot, generated files up to date)
#   make signoff   the sign-off command on every configuration in signoff/
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=netlist/%.spice)
VVP := build/rtl/zc_align_cosim.vvp
MODEL_VVP := build/model/sine_tb.vvp
MODEL_SV := $(wildcard model/*.sv)
CASES := tests/cases
INPUTS := $(CASES)/staircase_pwl.inc $(CASES)/staircase_meas.inc $(CASES)/cases_pwl.inc $(CASES)/cases_meas.inc \
          $(CASES)/residue_pwl.inc $(CASES)/residue_meas.inc $(CASES)/residue_therm.inc $(CASES)/sine64_meas.inc \
          $(CASES)/rates_40_pwl.inc $(CASES)/steps_pwl.inc $(CASES)/steps_meas.inc

LAYOUT_TCL := $(wildcard layout/*.tcl)
LAYOUT_BLOCKS := topsw capdac bootsw dacsw cfsw zcd ramp phasegen
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.DELETE_ON_ERROR:

.PHONY: all setup netlist rtl model inputs layout sim cases sine64 rates linearity test signoff clean

all: netlist rtl model inputs layout

# the Python packages that sim, test and CI use
setup:
	scripts/setup.sh

netlist: $(NETLISTS)

netlist/%.spice: xschem/%.sch scripts/netlist.sh
	scripts/netlist.sh $< $@

rtl: $(VVP)

model: $(MODEL_VVP)

layout: build/layout/stage_core.gds

# Magic draws every block and stage_core; markers.py adds the layers Magic does not write; the cells with an
# isolated p-well get their own flat extraction with the drawn isolboxes (signoff's 'extracted' for them)
build/layout/stage_core.gds: $(LAYOUT_TCL) layout/markers.py layout/split.py layout/extracted.py layout/plot.py $(NETLISTS) spice/stage_core.spice
	rm -rf build/layout && mkdir -p build/layout/own
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/stage_core.tcl </dev/null >build/layout/magic.log 2>&1 \
	    || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON) layout/markers.py build/layout/stage_core.gds
	$(PYTHON) layout/split.py build/layout/stage_core.gds build/layout $(LAYOUT_BLOCKS)
	for cell in bootsw stage_core; do \
	    schematic=netlist/$$cell.spice; [ -f $$schematic ] || schematic=spice/$$cell.spice; \
	    EXTRACT_CELL=$$cell EXTRACT_GDS=build/layout/$$cell.gds EXTRACT_OUT=build/layout/own/$$cell.magic.spice \
	        magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl </dev/null >build/layout/own/$$cell.log 2>&1 \
	        || { tail -20 build/layout/own/$$cell.log; exit 1; }; \
	    $(PYTHON) layout/extracted.py build/layout/own/$$cell.magic.spice build/layout/$$cell.gds $$schematic $$cell \
	        build/layout/own/$$cell.spice || exit 1; \
	done
	$(PYTHON) layout/plot.py build/layout/stage_core.gds doc/stage_core_layout.png

# the package first: every block reads its parameters through it
$(MODEL_VVP): $(MODEL_SV) rtl/zc_align.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s sine_tb model/model_params.sv $(filter-out model/model_params.sv,$(MODEL_SV)) rtl/zc_align.sv

$(VVP): rtl/zc_align.sv rtl/zc_align_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s zc_align_cosim rtl/zc_align_cosim.sv rtl/zc_align.sv

inputs: $(INPUTS)

$(CASES)/staircase_%.inc: benches/gen_inputs.py
	$(PYTHON) benches/gen_inputs.py staircase $(CASES)

$(CASES)/cases_%.inc: benches/gen_inputs.py
	$(PYTHON) benches/gen_inputs.py cases $(CASES)

$(CASES)/residue_%.inc: benches/gen_inputs.py
	$(PYTHON) benches/gen_inputs.py residue $(CASES)

$(CASES)/sine64_meas.inc: benches/gen_inputs.py
	$(PYTHON) benches/gen_inputs.py sine64 $(CASES)

$(CASES)/rates_40_pwl.inc: benches/gen_inputs.py
	$(PYTHON) benches/gen_inputs.py rates $(CASES)

$(CASES)/steps_%.inc: benches/gen_inputs.py
	$(PYTHON) benches/gen_inputs.py steps $(CASES)

sim: setup all
	signoff sim signoff/adc.toml staircase --corner tt | tee build/staircase_tt.txt
	$(PYTHON) scripts/plot_staircase.py build/signoff/adc.sim.staircase build/staircase_tt.png

cases: all
	scripts/ngrun.sh benches/cases.sp build/run/cases
	grep -E '^(c|vin)_[0-9]+ ' build/run/cases/run.log | tee build/cases_tt.txt

# power, energy per conversion and codes against clock rate (tt, and 5 and 40 MS/s at ff_hot); writes doc/rates.rst
# and doc/rates.png
rates: setup all
	scripts/rates.sh

# the model-agreement row alone (about 70 cycles on transistors: about half an hour on one thread)
sine64: setup all
	signoff sim signoff/adc.toml sine64 --corner tt | tee build/sine64_tt.txt

linearity: setup all
	scripts/linearity.sh

test: setup all
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || exit 1; done

clean:
	rm -rf build
