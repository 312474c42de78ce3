# singlerampadc: build, simulate and sign off.
#   make netlist   xschem leaves -> netlist/*.spice (committed; the first line names the generator)
#   make rtl       zc_align for the transistor benches' d_cosim (Icarus)
#   make sim       the staircase at typical on transistors (and its five mismatch samples), with a PNG of codes
#                  against input
#   make cases     over-range inputs (+-130 % of full scale) and steps back into range, at typical
#   make rates     the converter at 5, 10, 20, 40 MS/s and clock stopped, power and energy per conversion
#   make sine64    the 64-sample coherent sine on transistors at typical
#   make test      the project's own tests (measurement code, plot, generated files up to date)
#   make signoff   the sign-off command on every configuration in signoff/
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=netlist/%.spice)
VVP := build/rtl/zc_align_cosim.vvp
CASES := tests/cases
INPUTS := $(CASES)/staircase_pwl.inc $(CASES)/staircase_meas.inc $(CASES)/cases_pwl.inc $(CASES)/cases_meas.inc \
          $(CASES)/residue_pwl.inc $(CASES)/residue_meas.inc $(CASES)/sine64_meas.inc \
          $(CASES)/rates_40_pwl.inc

.PHONY: all setup netlist rtl inputs sim cases sine64 rates test signoff clean

all: netlist rtl inputs

# the Python packages that sim, test and CI use
setup:
	scripts/setup.sh

netlist: $(NETLISTS)

netlist/%.spice: xschem/%.sch scripts/netlist.sh
	scripts/netlist.sh $< $@

rtl: $(VVP)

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

# the transistor half of the model-agreement row (about 70 cycles: over an hour on one thread)
sine64: all
	scripts/ngrun.sh benches/sine64.sp build/run/sine64
	$(PYTHON) benches/sine64_post.py build/run/sine64 | tee build/sine64_tt.txt

test: setup all
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || exit 1; done

clean:
	rm -rf build
