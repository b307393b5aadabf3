# Purse — top-level Makefile.  `make` characterises purse_sup3v3 and writes its
# datasheet; `make test` runs the test suite.  Both set themselves up.
SHELL  := /bin/bash
BLOCK  := purse_sup3v3
BUILD  := build
VENV   := $(BUILD)/venv
PY     := $(VENV)/bin/python
SPEC   := spec/$(BLOCK).yaml
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)/py

.PHONY: all help venv refs test check-spec datasheet tools clean kit-facts hand

all: datasheet ## characterise the block and write its datasheet (main job)

help: ## list the documented targets
	@grep -hE '^[a-zA-Z_./-]+:.*## ' $(MAKEFILE_LIST) | \
	  awk -F':.*## ' '{printf "  %-14s %s\n", $$1, $$2}'

venv: $(VENV)/.stamp ## create build/venv with the Python packages in requirements.txt

$(VENV)/.stamp: requirements.txt
	@command -v python3 >/dev/null || { echo "error: python3 not on PATH" >&2; exit 1; }
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	# pypuf (PUF-metrics cross-check) pins tensorflow~=2.4, not installable here: its metrics need only numpy + scipy
	$(VENV)/bin/pip install -q --disable-pip-version-check --no-deps pypuf==3.2.1 scipy
	touch $@

tools: ## fail with a clear message if an EDA tool is missing from PATH
	@for t in ngspice verilator iverilog klayout magic; do \
	  command -v $$t >/dev/null || { echo "error: $$t not on PATH (see README)" >&2; exit 1; }; done
	@test -d "$${PDK_ROOT:-/nonexistent}/ihp-sg13g2" || { echo "error: PDK_ROOT/ihp-sg13g2 not found (see README)" >&2; exit 1; }

refs: ## copy ../shared/references into docs/references and index them (always re-copied)
	@test -d $(REFSRC) || { echo "error: $(REFSRC) not found (the shared folder beside the repo)" >&2; exit 1; }
	@mkdir -p docs/references
	@for f in $(REFSRC)/*.txt $(REFSRC)/make_index.sh; do rm -f docs/references/$$(basename $$f); cp $$f docs/references/; chmod u+w docs/references/$$(basename $$f); done
	@sh docs/references/make_index.sh

REFSRC := ../shared/references

kit-facts: $(BUILD)/kit_facts/kit_facts.json ## measure the kit device facts the hand analysis quotes

$(BUILD)/kit_facts/kit_facts.json: analysis/kit_facts/kit_facts.py $(wildcard analysis/kit_facts/decks/*)
	python3 analysis/kit_facts/kit_facts.py

hand: ## print the hand-analysis figures (docs/hand_analysis.md)
	python3 analysis/hand_calc.py

check-spec: venv ## check the spec table for self-consistency
	$(PY) -m purse.cli spec --check $(SPEC)

$(BUILD)/$(BLOCK)/results.json: venv $(SPEC) $(wildcard py/purse/*.py)
	mkdir -p $(dir $@)
	$(PY) -m purse.characterise --spec $(SPEC) --out $@

datasheet: docs/$(BLOCK)_datasheet.md ## write the datasheet from the spec and the results

docs/$(BLOCK)_datasheet.md: $(BUILD)/$(BLOCK)/results.json $(SPEC) py/purse/datasheet.py
	$(PY) -m purse.datasheet --spec $(SPEC) --results $< --out $@

test: venv tools refs ## run the test suite (what CI runs)
	$(PY) -m pytest -q tests

clean: ## remove build/
	rm -rf $(BUILD)

rtl-test: venv ## run the controller RTL tests (Icarus, Verilator lint)
	$(PY) -m pytest -q tests/test_rtl.py

# ---- layout (issue 7): KLayout generators, kit DRC (full deck) and LVS ---------------
LAYOUT_CELLS ?= bgcomp trimdac divider bias filt osc out core ana
LAYDIR  := $(BUILD)/layout
LAYSRC  := $(wildcard blocks/$(BLOCK)/layout/*.py) py/purse/cdl.py py/purse/layout_checks.py \
           $(wildcard blocks/$(BLOCK)/netlist/*.spice)
LAYGDS  := $(LAYOUT_CELLS:%=$(LAYDIR)/$(BLOCK)_%.gds)

.PHONY: layout drc lvs
.PRECIOUS: $(LAYDIR)/%.gds $(LAYDIR)/%.cdl
layout: $(LAYGDS) ## generate the analog layouts (GDS + CDL) under build/layout
drc: $(LAYGDS:.gds=.drc.ok) ## kit DRC (full deck, no density) on every generated cell
lvs: $(LAYGDS:.gds=.lvs.ok) ## kit LVS of every generated cell against the netlist-derived CDL

$(LAYDIR)/%.gds $(LAYDIR)/%.cdl: $(LAYSRC) | venv
	$(PY) -m purse.layout_checks gen $* --out $(LAYDIR)

$(LAYDIR)/%.drc.ok: $(LAYDIR)/%.gds
	$(PY) -m purse.layout_checks drc $< $* && touch $@

$(LAYDIR)/%.lvs.ok: $(LAYDIR)/%.gds $(LAYDIR)/%.cdl
	$(PY) -m purse.layout_checks lvs $< $* $(LAYDIR)/$*.cdl && touch $@
# ---- end layout -----------------------------------------------------------------------
