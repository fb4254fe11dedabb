# sultdc
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
COSIM := build/cosim/ctrl_cosim.vvp
POWERUP_COSIM := build/cosim/ctrl_powerup.vvp
CTRL_RTL := rtl/sultdc_ctrl.sv rtl/sultdc_clock_gate.sv
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all test unit signoff convert cosim layout whole lock-corners crossings-cfc startup logic reset flow sweeps powerup clean

all: unit

$(COSIM): sim/ctrl_cosim.sv $(CTRL_RTL) sim/kit_cells.f scripts/build_cosim.sh
	sh scripts/build_cosim.sh

cosim: $(COSIM)

# controller's logic bench, reset test and OpenROAD flow
logic:
	signoff sim signoff/sultdc.toml logic --corner tt_27C_1v80

reset:
	signoff sim signoff/sultdc.toml reset --corner tt_27C_1v80

flow:
	signoff sim signoff/sultdc.toml flow --corner tt_27C_1v80

# controller with the product's START, for the power-up run
$(POWERUP_COSIM): sim/ctrl_cosim.sv $(CTRL_RTL) sim/kit_cells.f
	mkdir -p build/cosim
	iverilog -g2012 -s ctrl_cosim -Pctrl_cosim.START=1536 -o $@ -c sim/kit_cells.f sim/ctrl_cosim.sv $(CTRL_RTL)

# sensor_core drawn, then Magic's extraction with the pocket diodes
layout:
	$(PYTHON_EXE) layout/sensor_core.py
	$(PYTHON_EXE) layout/pockets.py

unit: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== pending rows (signoff/pending)"; cat signoff/pending; exit $$status

test: unit signoff

convert: cosim layout
	signoff sim signoff/sultdc.toml whole --corner tt_27C_1v80

# whole-circuit conversion at every corner, one after the other
whole: cosim layout
	@for corner in tt_27C_1v80 ss_0C_1v62 ff_70C_1v98; do \
	  echo "== whole at $$corner"; \
	  signoff sim signoff/sultdc.toml whole --corner $$corner || exit 1; \
	done

# lock bench at the corners that CI leaves out, one after the other
lock-corners:
	@for corner in ss_0C_1v62 ff_70C_1v98; do \
	  echo "== lock at $$corner"; \
	  signoff sim signoff/sultdc.toml lock --corner $$corner || exit 1; \
	done

# CFC benches at the crossings of the specification's ranges, outside CI
crossings-cfc:
	signoff run signoff/extra/crossings_cfc.toml

# whole analog top from a supply ramp at every corner, outside CI
startup:
	signoff run signoff/extra/startup.toml

# model temperature sweeps at every corner, from the model bench's block data, outside CI
MODEL_CORNERS := tt_27C_1v80 ss_0C_1v62 ff_70C_1v98

build/model/%.json: $(wildcard analog/*.spice) benches/model_bench.py
	mkdir -p build/model
	MODEL_BLOCKS_DIR=build/model signoff sim signoff/sultdc.toml model --corner $*

sweeps: cosim layout $(MODEL_CORNERS:%=build/model/%.json)
	$(PYTHON) -m model.sweeps build/model doc/results
	$(PYTHON) -m model.plot

# whole analog top and controller from a supply ramp to a calibrated count at every corner, outside CI
# Each corner takes one to two CPU hours on one core (84 to 116 minutes on 2026-12-23).
powerup: $(POWERUP_COSIM) layout
	signoff run signoff/extra/powerup.toml -j 3

clean:
	rm -rf build/cosim build/signoff build/layout build/pockets build/extracted build/logic build/reset build/flow build/model
