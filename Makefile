PYTHON ?= python3
CORNER ?= tt
TIGHT_RELTOL ?= 1e-6

BANK_STATE = benches/bank_state_ic.spice benches/bank_state_save.spice benches/bank_state_check.ctl
GENERATED = spice/array.spice spice/ladder.spice spice/tap_select.spice $(BANK_STATE)
LOGIC = build/logic/bomret_logic.spice build/logic/bomret_logic_cone.spice build/logic/bomret_logic_held.spice \
	build/logic/bomret_logic_use.spice
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all build logic layout test signoff convergence long_hold crossings eval_clk_long model_records datasheet clean

all: build
	signoff sim signoff/bomret.toml retention --corner $(CORNER)

build: $(GENERATED) $(LOGIC) layout

logic: $(LOGIC)

# Magic writes every cell's .mag into the folder, and a GDS for each block that is checked.
layout: build/layout/detector.gds

build/layout/detector.gds: $(wildcard layout/*.tcl)
	mkdir -p build/layout
	$(MAGIC) layout/build.tcl build/layout > build/layout/build.log 2>&1 || (tail -20 build/layout/build.log; exit 1)

$(LOGIC): rtl/bomret_logic.sv scripts/synth.tcl scripts/logic_to_spice.py scripts/build_logic.sh
	bash scripts/build_logic.sh

spice/array.spice: spice/gen_array.py
	$(PYTHON) spice/gen_array.py

spice/ladder.spice: spice/gen_ladder.py
	$(PYTHON) spice/gen_ladder.py

spice/tap_select.spice: spice/gen_tap_select.py
	$(PYTHON) spice/gen_tap_select.py

$(BANK_STATE) &: benches/gen_bank_state.py python/bomret/retention_deck.py
	$(PYTHON) benches/gen_bank_state.py

test: build
	$(PYTHON) -m pytest -q
	bash scripts/test_logic.sh gates

signoff: build
	signoff run signoff/bomret.toml
	signoff run signoff/detector.toml

# Trim bench at ss over its samples, at the detector benches' reltol and ten times tighter.
convergence: build
	signoff sim signoff/bomret.toml trim --corner ss --out build/convergence/reltol_default
	BOMRET_RELTOL=$(TIGHT_RELTOL) signoff sim signoff/bomret.toml trim --corner ss --out build/convergence/reltol_tight

# Shortest bench of each block at the corner crossings, outside CI.
crossings: build
	$(PYTHON) crossings/run.py

# Margin bench at tt and ff with every level held 1 ms instead of 10 us.
long_hold: build
	BOMRET_HOLD_US=1000 signoff sim crossings/long_hold.toml margin --corner tt --samples 0 --out build/long_hold/tt
	BOMRET_HOLD_US=1000 signoff sim crossings/long_hold.toml margin --corner ff --samples 0 --out build/long_hold/ff

# eval_clk_stopped at ff with 120 us asleep instead of 20 us, past the trip and the cells' collapse.
eval_clk_long: build
	BOMRET_GATED_US=120 signoff sim crossings/long_hold.toml eval_clk_stopped --corner ff --samples 0 --out build/eval_clk_long/ff

# Retention window, longest eval_clk period and break-even time from the model at every
# corner and at 0, 27 and 70 C, written to doc/records/ only when every run passed.
model_records: build
	$(PYTHON) scripts/model_records.py

# Datasheet rows and plots from a sign-off run of signoff/bomret.toml, named by RUN; ROWS, where set,
# replaces only those rows.
RUN ?= the working tree
ROWS ?=
datasheet:
	$(PYTHON) scripts/datasheet.py build/signoff/bomret/spec/values.csv "$(RUN)" $(if $(ROWS),--rows $(ROWS))

clean:
	rm -rf build
