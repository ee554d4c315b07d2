# magpie-tap receiver lane

CORNER ?= tt
PYTHON := .venv/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := mt_term mt_ctle mt_gca mt_summer mt_tapdac6 mt_tapdac5 mt_strongarm mt_srlatch mt_hold \
         mt_deser mt_clkdiv mt_clkbuf mt_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: netlist lane test venv model-test

netlist: $(NETLISTS)

# xschem comments out its top cell's .subckt line and its continuations; we restore them so that our own decks can include the file
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $< >build/netlist/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*: see build/netlist/$*.log"; exit 1; }
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e '/^\.subckt /,/^[^*]/s/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@

venv: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

lane: venv netlist
	signoff sim signoff/rx.toml lane --corner $(CORNER)

model-test: venv
	$(PYTHON) -m pytest -q model/tests benches/tests layout/tests

# The model's and benches' own tests and the drawn summer's configuration run beside the lane's sign-off run, and any
# of the three failing fails the target
test: venv netlist layout-gds
	@mkdir -p build
	@$(PYTHON) -m pytest -q model/tests benches/tests layout/tests >build/model-test.log 2>&1 & tests=$$!; \
	signoff run signoff/summer.toml >build/summer-signoff.log 2>&1 & summer=$$!; \
	signoff run signoff/rx.toml; verdict=$$?; \
	wait $$summer; drawn=$$?; \
	wait $$tests; tested=$$?; \
	echo "--- signoff/summer.toml"; cat build/summer-signoff.log; \
	echo "--- model and bench tests"; cat build/model-test.log; \
	echo "--- signoff/pending"; cat signoff/pending; \
	test $$verdict -eq 0 && test $$drawn -eq 0 && test $$tested -eq 0

# The logic: block tests, the reset test and the sequencer closed around the word model
.PHONY: logic train
logic: venv
	$(PYTHON) benches/logic.py

# Training at one corner's model (the parameter file the lane bench wrote at that corner), with its
# trace drawn
train: venv
	@test -f tests/cases/lane_params_$(CORNER).json || { echo "no parameter file for corner $(CORNER)"; exit 1; }
	$(PYTHON) benches/train.py tests/cases/lane_params_$(CORNER).json --seed train-$(CORNER) --png doc/training_$(CORNER).png

# The lane's decks against their reference form (as they were before their cost was cut), side by side at tt:
# COST=lane (one short PRBS7 run), pulses (the pulse run) or taps (the tap runs)
.PHONY: cost
COST ?= lane
cost: venv netlist
	$(PYTHON) benches/lane_cost.py $(COST)

# The summer's layout: the script draws it with the kit's generators in Magic (build/layout/mt_summer.gds, layout-gds
# alone), then the sign-off command extracts it (build/extracted/mt_summer.spice, capacitance only) and runs its DRC
# and LVS
.PHONY: layout layout-gds layout-plot
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout-gds:
	@mkdir -p build/layout
	@rm -f build/layout/mt_summer.gds
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/mt_summer.tcl </dev/null >build/layout/magic.log 2>&1 || \
		{ grep '^layout:' build/layout/magic.log || tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/mt_summer.gds || { echo "Magic wrote no GDS: see build/layout/magic.log"; exit 1; }

layout: layout-gds build/netlist/mt_summer.spice
	signoff extract signoff/summer.toml mt_summer
	signoff run signoff/summer.toml --only drc,lvs

# The layout drawn to doc/summer_layout.png from the GDS that make layout wrote (KLayout's Python module)
layout-plot:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) layout/plot_layout.py build/layout/mt_summer.gds doc/summer_layout.png
