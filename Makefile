# ----------------------------------------------------------------------------
# Makefile    Build, views and checks of the uxel5v library
# ----------------------------------------------------------------------------

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
BUILD   := build
CONFIG  := signoff/uxel5v.toml

# Cores that a target may use: ngspice workers, pytest workers, signoff -j.
JOBS    ?= $(shell nproc)
export JOBS

# STAGED=1 drops the library and block prerequisites, for the stages of make
# check, which build them once before the stages that read them.
AFTER_LIBRARY := $(if $(STAGED),,library)
AFTER_BLOCK   := $(if $(STAGED),,block)

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: library cell views test signoff check stages pareto sizing-check sizing-cost clean reference reference-check block \
        multiplier path-check variants FORCE

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir --upgrade pip==23.2.1
	$(PY) -m pip install --quiet --no-cache-dir -e ".[test]"
	touch $@

# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

# Characterisation reruns only the cells and corners whose extracted netlist
# changed since their last result (JOBS=N sets the number of ngspice workers).

library: $(VENV)/.installed
	$(PY) -m uxel_sizer build --out $(BUILD)
	signoff extract $(CONFIG) -j $(JOBS)
	$(PY) -m uxel_sizer characterise --out $(BUILD)
	$(PY) -m uxel_sizer liberty --out $(BUILD)
	$(PY) -m uxel_sizer verilog --out $(BUILD)
	$(PY) -m uxel_sizer benches --out $(BUILD)

cell: $(VENV)/.installed
	@test -n "$(CELL)" || { echo "usage: make cell CELL=NAME"; exit 2; }
	$(PY) -m uxel_sizer build --out $(BUILD) $(CELL)

views: library
	$(PY) -m uxel_sizer views --out $(BUILD)

pareto: $(VENV)/.installed
	@test -n "$(CELL)" || { echo "usage: make pareto CELL=NAME"; exit 2; }
	$(PY) -m uxel_sizer pareto $(CELL) --out $(BUILD)/sizing --tables sizing

# The parts of one chosen candidate of each swept cell (or CELLS="A B"), timed
# one after another, into sizing/cost.csv.
sizing-cost: $(VENV)/.installed
	$(PY) -m uxel_sizer sizing-cost $(CELLS) --out $(BUILD)/sizing-cost --tables sizing

# CI sweeps four dbuf_1 candidates and one refused one, re-simulates the chosen
# point of every swept cell against its committed row, and compares each with
# the cell's own tt Liberty.
sizing-check: $(AFTER_LIBRARY)
	$(PY) -m uxel_sizer sizing-check --out $(BUILD)/sizing-check --tables sizing

# ----------------------------------------------------------------------------
# Reference extraction
# ----------------------------------------------------------------------------

# Every cell with devices, or CELL=NAME, is extracted by Magic between two taps into
# build/magic/CELL.spice. Each cell has its own work folder, so make -j runs
# the cells side by side.

reference: $(VENV)/.installed
	@cells="$$($(PY) -m uxel_sizer reference --list $(CELL))" || exit 2; \
	test -n "$$cells" || { echo "reference: no logic cells in the catalogue"; exit 2; }; \
	targets=$$(for cell in $$cells; do printf '$(BUILD)/magic/%s.spice ' $$cell; done); \
	$(MAKE) --no-print-directory $$targets

# Old netlists are removed before Magic starts, so a failed run can never
# leave a stale one for reference-check to pass on.
$(BUILD)/magic/%.spice: FORCE
	@rm -f $@
	@command -v magic >/dev/null || { echo "reference: magic is not on PATH"; exit 2; }
	@test -f $(MAGICRC) || { echo "reference: no magicrc at $(MAGICRC) (set PDK_ROOT)"; exit 2; }
	@mkdir -p $(BUILD)/magic/$*
	@start=$$(date +%s%N); \
	CELL=$* BUILD=$(BUILD) OUT=$(BUILD)/magic magic -dnull -noconsole -rcfile $(MAGICRC) \
	    magic/extract.tcl </dev/null >$(BUILD)/magic/$*/magic.log 2>&1; status=$$?; \
	elapsed=$$(( ($$(date +%s%N) - start) / 1000000 )); \
	if [ $$status -ne 0 ] || [ ! -s $@ ]; then \
	    tail -n 20 $(BUILD)/magic/$*/magic.log; \
	    echo "reference: $* failed (Magic exit $$status, log $(BUILD)/magic/$*/magic.log)"; exit 1; \
	fi; \
	echo "reference: $@ in $$elapsed ms"

reference-check: $(VENV)/.installed
	$(PY) -m uxel_sizer reference --out $(BUILD) $(CELL)

FORCE:

# ----------------------------------------------------------------------------
# Fingered variants
# ----------------------------------------------------------------------------

# Cells drawn wider than their bands, built with a signoff configuration of
# their own, since signoff checks only the cells that a configuration lists.

VARIANTS := $(BUILD)/variants

variants: $(VENV)/.installed
	@rm -rf $(VARIANTS)
	$(PY) -m uxel_sizer variants --out $(VARIANTS)
	signoff run $(VARIANTS)/uxel5v_variants.toml --only drc,lvs,lef,abutment -j $(JOBS)

# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------

# OpenROAD places and routes NETLIST with its top module TOP under the
# constraints in SDC, KLayout streams the DEF with the cells' GDS, and the
# grid-range check reads the pin report. Each step stops the target with its
# name; the flow's log names the step inside it. The decoder keeps
# build/block, which signoff/uxel5v.toml reads, and every other TOP gets
# build/block-TOP.

NETLIST ?= block/commutation.v
TOP     ?= commutation
SDC     ?= block/commutation.sdc
BLOCK   := $(if $(filter commutation,$(TOP)),$(BUILD)/block,$(BUILD)/block-$(TOP))

MULTIPLIER        := $(BUILD)/block-multiplier
MULTIPLIER_CONFIG := signoff/uxel5v_multiplier.toml

# $(call route,NETLIST,TOP,SDC,FOLDER)
define route
@command -v openroad >/dev/null || { echo "block: openroad is not on PATH"; exit 2; }
@command -v klayout >/dev/null || { echo "block: klayout is not on PATH"; exit 2; }
@test -d "$(FLOW_HOME)/platforms/sky130hd" || { echo "block: no sky130hd platform under FLOW_HOME ($(FLOW_HOME))"; exit 2; }
@test -f "$(1)" || { echo "block: no netlist $(1)"; exit 2; }
@test -f "$(3)" || { echo "block: no constraints $(3)"; exit 2; }
@rm -rf $(4) && mkdir -p $(4) && date +%s >$(4)/started
@echo "block: $(2) from $(1) under $(3) into $(4)"
@start=$$(date +%s); \
NETLIST=$(1) TOP=$(2) SDC=$(3) BLOCK=$(4) openroad -exit -no_init block/flow.tcl >$(4)/flow.log 2>&1; status=$$?; \
if [ $$status -ne 0 ]; then \
    tail -n 15 $(4)/flow.log; \
    grep '^block: .* failed: ' $(4)/flow.log | tail -n 1; \
    step=$$(grep '^=== block: ' $(4)/flow.log | tail -n 1 | cut -d' ' -f3); \
    echo "block: flow failed in step $${step:-start} (OpenROAD exit $$status, log $(4)/flow.log)"; exit 1; \
fi; \
for file in final.odb final.def pins.rpt timing.rpt register.rpt slack.rpt summary.rpt; do \
    test -s $(4)/$$file || { echo "block: flow wrote no $(4)/$$file"; exit 1; }; \
done; \
echo "block: flow done in $$(( $$(date +%s) - start )) s"
@klayout -zz -r block/stream.py -rd build=$(BUILD) -rd block=$(4) -rd top=$(2) >$(4)/stream.log 2>&1 || \
    { cat $(4)/stream.log; echo "block: stream failed (log $(4)/stream.log)"; exit 1; }
@test -s $(4)/final.gds || { echo "block: stream wrote no $(4)/final.gds"; exit 1; }
@cat $(4)/summary.rpt
@$(PY) -m uxel_sizer grid-range --report $(4)/pins.rpt --liberty $(BUILD)/lib/uxel5v__tt_025C_5v00.lib \
    >$(4)/grid_range.rpt; status=$$?; tail -n 1 $(4)/grid_range.rpt; \
    if [ $$status -ne 0 ]; then grep -E 'OUTSIDE|error' $(4)/grid_range.rpt; \
    echo "block: grid-range check failed (report $(4)/grid_range.rpt)"; exit 1; fi
@echo "=== block $(2) done in $$(( $$(date +%s) - $$(cat $(4)/started) )) s"
endef

block: $(AFTER_LIBRARY)
	$(call route,$(NETLIST),$(TOP),$(SDC),$(BLOCK))

# The 8 by 8 array multiplier of block/multiplier.py, routed by the same flow
# and judged by signoff's routed check through a configuration of its own.
# Its worst path, the longest of the blocks, is path-checked and also run
# stage by stage alone.
multiplier: $(AFTER_LIBRARY)
	$(call route,block/multiplier.v,multiplier,block/multiplier.sdc,$(MULTIPLIER))
	signoff run $(MULTIPLIER_CONFIG) --only routed -j $(JOBS)
	$(PY) -m uxel_sizer path-check --block $(MULTIPLIER) --liberty $(BUILD)/lib/uxel5v__tt_025C_5v00.lib \
	    --sdc block/multiplier.sdc --out $(MULTIPLIER)/path --apart

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

# The pytest suite runs on TEST_WORKERS workers (pytest-xdist), each with one
# ngspice worker.
TEST_WORKERS ?= $(JOBS)

test: $(VENV)/.installed
	JOBS=1 $(PY) -m pytest -q -n $(TEST_WORKERS) tests

signoff: $(AFTER_LIBRARY) $(AFTER_BLOCK)
	signoff run $(CONFIG) -j $(JOBS)

# The worst input-to-output path and the worst register path of the block's
# reports are run again in ngspice on the extracted cells, and each must
# agree with OpenSTA's arrival within 10 percent. The stages of the longer
# path are also run alone.
path-check: $(AFTER_BLOCK)
	$(PY) -m uxel_sizer path-check --block $(BLOCK) --liberty $(BUILD)/lib/uxel5v__tt_025C_5v00.lib \
	    --sdc $(SDC) --out $(BLOCK)/path --apart

# ----------------------------------------------------------------------------
# make check
# ----------------------------------------------------------------------------
# The library and the Magic reference come first, on all JOBS cores. With 8
# or more cores the stages after them run in three lanes side by side, Q being
# JOBS / 4:
#
# | Lane | Stages, one after another                           | Cores      |
# |------|-----------------------------------------------------|------------|
# | a    | block, signoff                                      | JOBS - 2 Q |
# | b    | test, sizing-check                                  | Q          |
# | c    | multiplier, path-check, variants, reference-check   | Q          |
#
# Each stage is held to its lane's cores (ngspice workers, pytest workers,
# signoff -j), so no more than JOBS simulator processes run at once; block and
# multiplier also route with OpenROAD on 2 threads. With fewer cores the stages
# run one after another, each on all of them. Every lane runs to its end (-k),
# each stage prints its output in one piece and its time, and the summary
# names each stage that failed or did not run.

STAGES     := $(BUILD)/stages
STAGE_LIST := library reference-check test variants sizing-check block multiplier path-check signoff
WIDE       := $(shell [ "$(JOBS)" -ge 8 ] 2>/dev/null && echo yes)
LANES      := $(if $(WIDE),3,1)
QUARTER    := $(if $(WIDE),$(shell echo $$(( $(JOBS) / 4 ))),$(JOBS))
REST       := $(if $(WIDE),$(shell echo $$(( $(JOBS) - 2 * ($(JOBS) / 4) ))),$(JOBS))
SUB        := $(MAKE) --no-print-directory

# $(call stage,NAME,COMMAND)
define stage
@mkdir -p $(STAGES); start=$$(date +%s); echo "=== $(1)"; \
( $(2) ); status=$$?; seconds=$$(( $$(date +%s) - start )); \
echo "$(1) $$status $$seconds" >$(STAGES)/$(1).time; \
if [ $$status -ne 0 ]; then echo "=== $(1) FAILED (exit $$status) after $$seconds s"; exit 1; fi; \
echo "=== $(1) done in $$seconds s"
endef

check: $(VENV)/.installed
	@test -n "$(JOBS)" && [ "$(JOBS)" -ge 1 ] 2>/dev/null || { echo "check: JOBS=$(JOBS) is not a whole number of cores"; exit 2; }
	@rm -rf $(STAGES)
	@echo "check: $(JOBS) cores, $(LANES) lane(s)"
	@$(SUB) -k --output-sync=target -j$(LANES) stages; status=$$?; \
	echo "=== stages"; printf '%-16s %8s  %s\n' stage seconds result; \
	for name in $(STAGE_LIST); do \
	    if [ -f $(STAGES)/$$name.time ]; then read -r _ code seconds <$(STAGES)/$$name.time; \
	        if [ "$$code" = 0 ]; then result=passed; else result="FAILED (exit $$code)"; status=1; fi; \
	    else seconds=-; result="not run"; status=1; fi; \
	    printf '%-16s %8s  %s\n' $$name $$seconds "$$result"; \
	done; exit $$status

stages: $(addprefix stage-,$(STAGE_LIST))

stage-library:
	$(call stage,library,$(SUB) library && $(SUB) reference)
stage-reference-check: stage-library
	$(call stage,reference-check,$(SUB) reference-check)
stage-test: stage-library
	$(call stage,test,$(SUB) test TEST_WORKERS=$(QUARTER))
stage-variants: stage-library
	$(call stage,variants,$(SUB) variants JOBS=$(QUARTER))
stage-sizing-check: stage-library
	$(call stage,sizing-check,$(SUB) sizing-check STAGED=1 JOBS=$(QUARTER))
stage-block: stage-library
	$(call stage,block,$(SUB) block STAGED=1)
stage-multiplier: stage-library
	$(call stage,multiplier,$(SUB) multiplier STAGED=1 JOBS=$(QUARTER))
stage-path-check: stage-block
	$(call stage,path-check,$(SUB) path-check STAGED=1 JOBS=1)
stage-signoff: stage-block
	$(call stage,signoff,$(SUB) signoff STAGED=1 JOBS=$(REST))

# lanes b and c
ifeq ($(WIDE),yes)
stage-sizing-check: | stage-test
stage-path-check: | stage-multiplier
stage-variants: | stage-path-check
stage-reference-check: | stage-variants
endif

clean:
	rm -rf $(BUILD)
