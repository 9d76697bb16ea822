PYTHON ?= python3
CORNER ?= tt

GENERATED = spice/array.spice spice/ladder.spice spice/tap_select.spice
LOGIC = build/logic/bomret_logic.spice

.PHONY: all build logic test signoff clean

all: build
	signoff sim signoff/bomret.toml retention --corner $(CORNER)

build: $(GENERATED) $(LOGIC)

logic: $(LOGIC)

$(LOGIC): rtl/bomret_logic.sv scripts/synth.tcl scripts/logic_to_spice.py scripts/build_logic.sh
	bash scripts/build_logic.sh

spice/array.spice: spice/gen_array.py
	$(PYTHON) spice/gen_array.py

spice/ladder.spice: spice/gen_ladder.py
	$(PYTHON) spice/gen_ladder.py

spice/tap_select.spice: spice/gen_tap_select.py
	$(PYTHON) spice/gen_tap_select.py

test: build
	$(PYTHON) -m pytest -q
	bash scripts/test_logic.sh gates

signoff: build
	signoff run signoff/bomret.toml

clean:
	rm -rf build
