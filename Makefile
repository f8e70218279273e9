# Cupril potentiostat macro

PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/cupril.toml
COSIM_DIR := build/cosim

.PHONY: all requirements test loop signoff sizing electrode layout wire-loads cosim cosim-demo decimator-bench flow flow-bench fine-loop drawn-loop clean \
	$(COSIM_DIR)/decimator_cosim.spice

all: cosim

# Pinned Python packages of the measurement code and its tests
requirements:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Unit tests of the measurement, ladder and bench code, then the logic bench
test: requirements cosim
	$(PYTHON) -m pytest -q tests
	$(PYTHON) benches/decimator_bench.py

# Main job: the whole macro in its loop at the typical corner
loop: requirements cosim
	$(SIGNOFF) sim $(CONFIG) loop --corner typical

# Drawn cells, from the layout scripts
DRAWN := cupril_dbamp cupril_outstage

layout: $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/lvs/%.spice)

build/gds/%.gds: layout/%.py layout/sg13g2.py cells/%.spice
	$(PYTHON_EXE) layout/$*.py $@

# Wire loads of the drawn detector pair, written into its schematic (generated, committed)
wire-loads: layout
	$(SIGNOFF) extract signoff/dbamp.toml cupril_dbamp
	$(PYTHON) layout/wire_loads.py build/extracted/cupril_dbamp.spice

# Drop the estimated wire loads for LVS, because the drawn wiring replaces them
build/lvs/%.spice: cells/%.spice
	mkdir -p $(@D)
	grep -v -i '^cw_' $< > $@

# Whole sign-off of every configuration
signoff: requirements cosim layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# Loop benches with fine steps, beyond CI's time: slow_cold, and the loop bench at
# the other corners (generated, committed)
fine-loop: requirements cosim
	$(PYTHON) -m cupril.fine_record

# The loop with the drawn detector pair at slow_cold over 300 clocks, where it is still
# recovering from the wake at the end of CI's 114 clocks (generated, committed)
drawn-loop: requirements cosim layout
	$(PYTHON) -m cupril.drawn_record

# Device tables for sizing (generated, committed)
sizing:
	$(PYTHON) sizing/sweep.py

# Bench electrode netlist (generated, committed)
electrode:
	$(PYTHON) -m cupril.electrode

# Decimator image for d_cosim
cosim: $(COSIM_DIR)/decimator_cosim.vvp $(COSIM_DIR)/decimator_cosim.spice

$(COSIM_DIR)/decimator_cosim.vvp: benches/decimator_cosim.sv rtl/decimator.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s decimator_cosim -o $@ $^

# Write the model card with this tree's absolute path, because ngspice expands
# $ROOT in .include but not in sim_args. It is rewritten on every run.
$(COSIM_DIR)/decimator_cosim.spice: $(COSIM_DIR)/decimator_cosim.vvp
	printf '* Decimator in Icarus through d_cosim\n.model decimator_cosim d_cosim simulation="ivlng" sim_args=["%s"]\n' "$(abspath $<)" > $@

cosim-demo: cosim
	mkdir -p $(COSIM_DIR)/demo
	cd $(COSIM_DIR)/demo && ROOT=$(CURDIR) ngspice -b $(CURDIR)/benches/cosim_demo.spice

decimator-bench:
	$(PYTHON) benches/decimator_bench.py

flow:
	flow/run.sh

flow-bench:
	$(PYTHON) benches/flow_bench.py

clean:
	rm -rf build
