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

.PHONY: all help venv refs test bench-test cosim-equiv cosim-reference check-spec datasheet tools clean kit-facts hand drift-families lvs-tolerance benches-short faults unmet release

# Cores of this machine, shared in `make test`: the campaign's benches (the longest part) get all
# but two, and never fewer than two (on a 2-core machine the campaign runs on both, beside the
# rest); the controller's ORFS run (2 threads at most, one most of the time; 1 on a machine
# of fewer than 4 cores) then the top cell's DRC (one KLayout process: the kit runner's rule
# tables in 2 processes took 379 + 13 s of CPU and 213 s wall against 255 + 2 s and 257 s in
# one, on the same top cell, 18 Dec), the core's extraction (one thread) and the tests share
# the rest. CPU time per time point grows with the machine's load: one dip train
# of the glitch bench took 189 CPU-s (15,556 points) beside ~6 busy processes and 283 CPU-s
# (15,079 points) beside ~9 on this 8-core machine.
NPROC      := $(shell nproc 2>/dev/null || echo 2)
ORFS_CORES := $(shell [ $(NPROC) -ge 4 ] && echo 2 || echo 1)
TEST_JOBS  := $(shell j=$$(( $(NPROC) - 2 )); [ $$j -ge 2 ] && echo $$j || echo 2)
# A step whose CPU time (user + system, with every process it waited for) goes into the run's
# CPU account (build/cpu, purse.speedref): units of the speed reference measured first
STEP       := $(PY) -m purse.speedref step

# The main job: the full campaign (every bench at the five MOS corners, 60 dies), the datasheet, then
# the full form's results held against the unmet list (printed, with this run's values beside each
# entry): an unlisted miss or a listed item that now passes fails it, as CI's reconcile of the short
# form does. A campaign with a bench that failed still ends with the list and the reconcile.
all: venv ## characterise the block, write its datasheet, reconcile the unmet list (main job; README: its cost)
	@$(PY) -m purse.unmet show
	@set +e; $(MAKE) --no-print-directory datasheet; rc=$$?; \
	$(PY) -m purse.unmet reconcile --form full $(BUILD)/$(BLOCK)/results.json; rc2=$$?; \
	[ $$rc = 0 ] || echo "make: the campaign or the datasheet failed (see above)" >&2; \
	[ $$rc = 0 ] && [ $$rc2 = 0 ]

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

tools: ## fail with a clear message if the kit or an EDA tool is missing
	@python3 -m purse.kit >/dev/null
	@for t in ngspice verilator iverilog vvp g++ klayout magic openroad yosys; do \
	  command -v $$t >/dev/null || { echo "error: $$t not on PATH (see README)" >&2; exit 1; }; done

REFSRC := ../shared/references
REFDST := docs/references

refs: ## mirror ../shared/references into docs/references: every file copied unchanged, stale ones removed
	$(if $(strip $(REFDST)),,$(error refs: REFDST is empty))
	$(if $(shell test -d '$(REFSRC)' && echo y),,$(error refs: source folder $(REFSRC) not found (the shared references folder beside the repo)))
	@shopt -s dotglob nullglob; mkdir -p '$(REFDST)' || exit 1; \
	  for d in '$(REFDST)'/*; do [ -e '$(REFSRC)'/"$${d##*/}" ] || rm -rf -- "$$d" || exit 1; done; \
	  for f in '$(REFSRC)'/*; do d='$(REFDST)'/"$${f##*/}"; \
	    rm -rf -- "$$d" && cp -R -- "$$f" "$$d" && chmod -R u+w -- "$$d" || exit 1; done

kit-facts: $(BUILD)/kit_facts/kit_facts.json ## measure the kit device facts the hand analysis quotes

$(BUILD)/kit_facts/kit_facts.json: analysis/kit_facts/kit_facts.py $(wildcard analysis/kit_facts/decks/*)
	python3 analysis/kit_facts/kit_facts.py

hand: ## print the hand-analysis figures (docs/hand_analysis.md)
	python3 analysis/hand_calc.py

drift-families: venv ## trim mismatch-only dies, one device family at a time (H6 evidence; ~30 min on 8 cores)
	$(PY) analysis/drift_families.py

lvs-tolerance: venv ## the kit LVS deck's parameter tolerance per device kind, measured on purse_sup3v3_bgcomp (~40 s)
	$(PY) analysis/lvs_tolerance.py

check-spec: venv ## check the spec table for self-consistency
	$(PY) -m purse.cli spec --check $(SPEC)

$(BUILD)/$(BLOCK)/results.json: $(VENV)/.stamp $(SPEC) $(wildcard py/purse/*.py) $(wildcard blocks/$(BLOCK)/netlist/*.spice)
	$(PY) -m purse.campaign --full

faults: venv ## planted-fault campaign: every fault must be caught, the clean design must pass
	$(PY) -m purse.faults

benches-short: venv ## run the short benches (3 corners, 20 dies) into build/purse_sup3v3/short
	$(PY) -m purse.campaign $(if $(BENCH_JOBS),--jobs $(BENCH_JOBS))

unmet: venv ## print the list of what is not yet met or built (spec/purse_sup3v3_unmet.yaml)
	@$(PY) -m purse.unmet show

release: venv ## tag release VERSION=x.y (refused while the unmet list holds an entry not proven out of reach)
	@$(PY) -m purse.unmet release-check
	@test -n "$(VERSION)" || { echo "error: give the version: make release VERSION=x.y" >&2; exit 1; }
	@git diff --quiet HEAD || { echo "error: the work tree has uncommitted changes" >&2; exit 1; }
	$(PY) -m purse.datasheet --spec $(SPEC) --results $(BUILD)/$(BLOCK)/results.json \
	  --out docs/$(BLOCK)_datasheet.md --release $(VERSION)
	git commit -q -m "Release $(VERSION): datasheet stamped" docs/$(BLOCK)_datasheet.md
	git tag -a v$(VERSION) -m "$(BLOCK) $(VERSION)"

datasheet: docs/$(BLOCK)_datasheet.md ## write the datasheet from the spec and the results

docs/$(BLOCK)_datasheet.md: $(BUILD)/$(BLOCK)/results.json $(SPEC) py/purse/datasheet.py
	$(PY) -m purse.datasheet --spec $(SPEC) --results $< --out $@

# The unmet list is printed first and last. First the speed reference runs alone (one fixed
# deck, purse/speedref.cir; it runs alone again after the suite, and the mean of its two CPU times
# is the unit of the run's CPU account). Then three lines
# run side by side on the machine's cores: the controller's ORFS run, the top cell's kit DRC and
# the core's extraction, then the layout tests; the short analog benches, then the tests that
# hold them (a bench that failed is reported, never run again); the co-simulation tests, which
# need neither. A failed build step still lets its tests run (they fail on what is missing), and
# fails the target. Nothing is skipped. At the end the CPU account: every bench, build step and
# test in CPU-s and units, the largest first, and the suite's total (a benchmark: over the
# budget it says so; a record missing fails the target).
test: venv tools refs venv312 ## run the test suite (what CI runs; hardens the controller, runs the short benches, extracts the core)
	@$(PY) -m purse.unmet show
	@rm -rf $(BUILD)/cpu && $(PY) -m purse.speedref measure
	@echo "make test: $(NPROC) cores: benches $(TEST_JOBS) jobs, ORFS $(ORFS_CORES) then top DRC 1, extraction 1, tests"
	@rm -f $(BUILD)/test-step-failed.*
	@set +e; \
	$(STEP) suite -- $(MAKE) -k -j6 --no-print-directory test-line-layout test-line-benches test-line-cosim \
	  NUM_CORES=$(ORFS_CORES) DRC_PROCS=1 BENCH_JOBS=$(TEST_JOBS); rc=$$?; \
	$(PY) -m purse.speedref measure --at end; \
	$(PY) -m purse.speedref report --campaign $(BUILD)/$(BLOCK)/short; rc3=$$?; \
	$(PY) -m purse.unmet show; \
	steps=$$(ls $(BUILD)/test-step-failed.* 2>/dev/null | sed 's/.*failed\.//' | tr '\n' ' '); \
	[ -z "$$steps" ] || echo "make test: build steps failed: $$steps(see above)" >&2; \
	[ -z "$$steps" ] && [ $$rc = 0 ] && [ $$rc3 = 0 ]

.PHONY: test-line-layout test-line-benches test-line-cosim test-build-layout test-build-benches
test-build-layout:
	@$(MAKE) --no-print-directory top-drc pex || touch $(BUILD)/test-step-failed.layout
test-build-benches:
	@$(MAKE) --no-print-directory benches-short || touch $(BUILD)/test-step-failed.benches
test-line-layout: test-build-layout
	@$(MAKE) --no-print-directory pytest-layout
test-line-benches: test-build-benches
	@$(MAKE) --no-print-directory pytest-rest
test-line-cosim:
	@$(MAKE) --no-print-directory pytest-cosim

# The test suite in three pytest processes side by side (each one's output is printed
# when it ends): kit layout checks, co-simulations, and the rest.
TESTS_ALL    := $(sort $(wildcard tests/test_*.py))
TESTS_layout := tests/test_layout.py tests/test_top_layout.py tests/test_lef.py tests/test_pex.py tests/test_ctrl_leak.py
TESTS_cosim  := tests/test_cosim.py tests/test_ramp.py tests/test_die.py tests/test_hand_calc.py
TESTS_rest   := $(filter-out $(TESTS_layout) $(TESTS_cosim),$(TESTS_ALL))
PYTEST_GROUPS := layout cosim rest
.PHONY: $(PYTEST_GROUPS:%=pytest-%)
$(PYTEST_GROUPS:%=pytest-%): pytest-%: venv
	@echo "pytest $*: $(words $(TESTS_$*)) files running"
	@PURSE_CPU_RECORD=$(BUILD)/cpu/pytest_$*.json $(PY) -m pytest -q -ra --durations=8 $(TESTS_$*) \
	  > $(BUILD)/pytest_$*.log 2>&1; rc=$$?; \
	  echo "==== pytest $* (exit $$rc) ===="; cat $(BUILD)/pytest_$*.log; exit $$rc

cosim-equiv: venv tools ## co-simulate every tests/cases profile with ./purse ramp's settings and compare with the tight-settings fixtures
	$(PY) -m purse.cosim_equiv --jobs $(TEST_JOBS)

cosim-reference: venv tools ## rewrite tests/fixtures/cosim_tight from runs at the tight settings (hours of CPU)
	$(PY) -m purse.cosim_equiv --reference --jobs $(TEST_JOBS)

bench-test: venv ## only the short benches, 20-die Monte Carlo and circuit faults (part of make test)
	$(PY) -m pytest -q tests/test_benches.py tests/test_faults.py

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
DRC_PROCS ?= 2

.PHONY: layout drc lvs
.PRECIOUS: $(LAYDIR)/%.gds $(LAYDIR)/%.cdl
layout: $(LAYGDS) ## generate the analog layouts (GDS + CDL) under build/layout
drc: $(LAYGDS:.gds=.drc.ok) ## kit DRC (full deck, no density) on every generated cell
lvs: $(LAYGDS:.gds=.lvs.ok) ## kit LVS of every generated cell against the netlist-derived CDL

$(LAYDIR)/%.gds $(LAYDIR)/%.cdl: $(LAYSRC) | venv
	$(STEP) layout_$* -- $(PY) -m purse.layout_checks gen $* --out $(LAYDIR)

$(LAYDIR)/%.drc.ok: $(LAYDIR)/%.gds
	$(STEP) drc_$* -- $(PY) -m purse.layout_checks drc $< $* --procs $(DRC_PROCS) --json $(LAYDIR)/$*.drc.json && touch $@

$(LAYDIR)/%.lvs.ok: $(LAYDIR)/%.gds $(LAYDIR)/%.cdl
	$(STEP) lvs_$* -- $(PY) -m purse.layout_checks lvs $< $* $(LAYDIR)/$*.cdl && touch $@
# ---- end layout -----------------------------------------------------------------------

# ---- hard block (issue 7, second part): ORFS controller, top cell, LEF view -----------
# ctrl-flow: OpenROAD-flow-scripts ($FLOW_HOME, default /opt/orfs/flow) into build/ctrl_flow
# (NUM_CORES=2; ~10 min); top-layout/top-drc/top-lvs: purse_sup3v3 = ana + controller;
# lef: blocks/purse_sup3v3/views/purse_sup3v3.lef (committed) from the top GDS; lef-check.
CTRLFLOW := blocks/$(BLOCK)/ctrl_flow
CTRLOUT  := $(BUILD)/ctrl_flow/out
CTRLSRC  := $(wildcard $(CTRLFLOW)/*) $(wildcard blocks/$(BLOCK)/rtl/*.v blocks/$(BLOCK)/rtl/*.vh)
TOPGDS   := $(LAYDIR)/$(BLOCK).gds
LEFVIEW  := blocks/$(BLOCK)/views/$(BLOCK).lef

.PHONY: ctrl-flow top-layout top-drc top-lvs lef lef-check
ctrl-flow: $(CTRLOUT)/purse_sup3v3_ctrl.gds ## harden the controller with ORFS (build/ctrl_flow)
top-layout: $(TOPGDS) ## top cell purse_sup3v3 (ana + hardened controller), LVS CDL, facts json
top-drc: $(LAYDIR)/$(BLOCK).drc.ok ## kit DRC (full deck, no density) of purse_sup3v3
top-lvs: $(LAYDIR)/$(BLOCK).lvs.ok ## kit LVS of purse_sup3v3 (ana CDL + controller gate netlist)
lef: $(LEFVIEW) ## write the LEF view of purse_sup3v3 from its GDS
lef-check: $(LEFVIEW) $(TOPGDS) ## read the LEF in OpenROAD and compare it with the GDS
	PYTHONPATH=py python3 -m purse.lef_view check $(TOPGDS) $(BLOCK) $(LEFVIEW)

$(CTRLOUT)/purse_sup3v3_ctrl.gds: $(CTRLSRC) | venv
	$(STEP) ctrl_flow -- env NUM_CORES=$${NUM_CORES:-2} $(CTRLFLOW)/run_flow.sh

$(TOPGDS): $(LAYSRC) $(CTRLOUT)/purse_sup3v3_ctrl.gds | venv
	$(STEP) top_layout -- $(PY) -m purse.layout_checks gen-top --out $(LAYDIR) --ctrl $(CTRLOUT)
$(LAYDIR)/$(BLOCK).cdl: $(TOPGDS) ;

$(LEFVIEW): $(TOPGDS) py/purse/lef_view.py
	@test -x /usr/bin/python3 || { echo "error: /usr/bin/python3 (with klayout module) not found" >&2; exit 1; }
	PYTHONPATH=py /usr/bin/python3 -m purse.lef_view write $(TOPGDS) $(BLOCK) $@
# ---- end hard block -------------------------------------------------------------------

# ---- parasitic extraction (issue 8): klayout-pex 2.5D, C only (docs/pex.md) ----------
PEXDIR    := $(BUILD)/pex
PEX_CELLS ?= core
VENV312   := $(BUILD)/venv312
# Python 3.12 by running it (a pyenv shim named python3.12 exists and exits 127)
PY312     ?= $(shell for p in python3.12 $${PYENV_ROOT:-/root/.pyenv}/versions/3.12*/bin/python /usr/bin/python3.12; do \
               "$$p" -c 'import sys; assert sys.version_info[:2] == (3, 12)' 2>/dev/null && { echo "$$p"; break; }; done)
KPEX_VER  := 0.6.12

.PHONY: pex venv312
pex: $(PEX_CELLS:%=$(PEXDIR)/$(BLOCK)_%_pex.spice) ## parasitic-C extraction (kpex) -> build/pex/<cell>_pex.spice, drop-in subckt
venv312: $(VENV312)/.stamp ## create build/venv312 (Python 3.12) with klayout-pex

$(VENV312)/.stamp:
	@test -n "$(PY312)" || { echo "error: Python 3.12 not found (klayout-pex needs it; set PY312=/path/to/python3.12)" >&2; exit 1; }
	$(PY312) -m venv $(VENV312)
	$(VENV312)/bin/pip install -q --disable-pip-version-check klayout-pex==$(KPEX_VER)
	touch $@

$(PEXDIR)/$(BLOCK)_%_pex.spice: $(LAYDIR)/$(BLOCK)_%.gds $(LAYDIR)/$(BLOCK)_%.cdl py/purse/pex.py | venv $(VENV312)/.stamp
	$(STEP) pex_$* -- $(PY) -m purse.pex extract $(BLOCK)_$* --out $(PEXDIR)
# ---- end pex --------------------------------------------------------------------------
