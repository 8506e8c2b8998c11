PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup test unit signoff pending channel power tables netlists layout layout-gds cosim logic flow plots crossings clean

setup:
	$(PYTHON) -c "import pytest, numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest numpy

test: setup unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each into its own log, and every log is printed whole
signoff: layout cosim
	@mkdir -p build
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( $(SIGNOFF) run $$config > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; cat build/signoff-$$name.log; \
		[ "$$(cat build/signoff-$$name.status)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

channel: setup layout cosim
	$(SIGNOFF) sim signoff/badtick.toml channel --corner tt --samples 0 --out build/channel
	@cat build/channel/spec/channel/tt/post.log

power: setup
	$(SIGNOFF) sim signoff/badtick.toml power --corner tt --samples 0 --out build/power
	@cat build/power/spec/power/tt/post.log

# the logic's OpenROAD flow, into build/flow
flow:
	$(PYTHON) tools/flow.py

# the logic for the channel decks' d_cosim, with the reference's Gray count and the kit's cell models
CELL_MODELS = $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/,sg13g2_udp.v sg13g2_stdcell.v)

cosim:
	@mkdir -p build/cosim
	iverilog -g2012 -s channel_logic -o build/cosim/channel_logic.vvp rtl/badtick_logic.sv benches/gray_reference.sv benches/channel_logic.sv \
		$(CELL_MODELS)

logic:
	$(PYTHON) tools/logic_bench.py

netlists:
	$(PYTHON) tools/array_netlist.py

# the drawing alone, which the layout fault rebuilds; the extraction needs a drawing that matches
layout-gds: setup
	$(PYTHON) -c "import gdstk" 2>/dev/null || $(PYTHON) -m pip install --quiet gdstk
	$(PYTHON) tools/array_layout.py --png doc/array_layout.png
	$(PYTHON) tools/supply_drop.py

layout: layout-gds
	$(SIGNOFF) extract signoff/array.toml array
	$(PYTHON) tools/merge_fingers.py build/extracted/array.spice build/extracted/array_merged.spice

tables: setup
	$(PYTHON) tools/gmid.py
	$(PYTHON) tools/delay_table.py

crossings:
	$(PYTHON) tools/crossings.py

plots: setup
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/plots.py

clean:
	rm -rf build
