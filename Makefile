# ungyre: gm-C band-pass study on IHP SG13G2.  `make help` lists the targets.
export PDK := ihp-sg13g2
SHELL := /bin/bash
# a missing or empty HOME (fresh machine, CI): the tools get one inside run/
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/run/home
else ifeq ($(wildcard $(HOME)/.),)
export HOME := $(CURDIR)/run/home
endif
$(shell mkdir -p $(HOME) 2>/dev/null)
TCL := tclsh
# corners and Monte Carlo settings come from spec/ (corners.tsv, mc.tsv), never from here
SPECQ = $(shell $(TCL) flow/specq.tcl $(1))
ALL_CORNERS := $(call SPECQ,corners all)
CORNERS ?= $(ALL_CORNERS)
CI_CORNERS := $(call SPECQ,corners ci)
PEX_CORNERS := $(call SPECQ,corners pex)
TYP := $(call SPECQ,typical)
MC_CORNER := $(call SPECQ,mc corner)
MC_RUNS_FULL := $(call SPECQ,mc runs_full)
MC_RUNS_CI := $(call SPECQ,mc runs_ci)
MC_RUNS ?= $(MC_RUNS_FULL)
MC_SEED := $(call SPECQ,mc seed_first)
$(if $(and $(ALL_CORNERS),$(CI_CORNERS),$(PEX_CORNERS),$(TYP),$(MC_CORNER),$(MC_RUNS_FULL),$(MC_RUNS_CI)),,$(error spec/corners.tsv or spec/mc.tsv is unreadable: run tclsh flow/specq.tcl corners))
GM_BENCHES := gm_tune gm_thd gm_thd_pd gm_noise
FAULTS := cap_quarter.lvs half_width.lvs out_open.lvs spacing.drc ring_removed.ring ring_gap.ring.drc
comma := ,
empty :=
space := $(empty) $(empty)

NET := run/netlist/integ.spice
HAND := run/hand/hand/$(TYP)/meas.txt
SCH := cells/gm/gm.sch cells/gm/gm.sym blocks/integ/integ.sch blocks/integ/integ.sym

.PHONY: all help kit netlist hand sim mc layout signoff pex faults check test datasheet selftest clean
all: kit
	$(MAKE) sim mc signoff pex faults
	$(MAKE) check CHECK_CORNERS="$(subst $(space),$(comma),$(CORNERS))"
	$(MAKE) datasheet

help:
	@echo "make            whole flow: netlists, hand sizing, benches at $(words $(CORNERS)) corners,"
	@echo "                Monte Carlo ($(MC_RUNS) runs), layout, DRC, LVS, ring check, extraction,"
	@echo "                re-simulation, planted faults, the check against spec/, datasheets in docs/"
	@echo "make test       the CI subset: corners $(CI_CORNERS), Monte Carlo of $(MC_RUNS_CI) runs, the whole"
	@echo "                sign-off and every planted fault, the checker and its self-test"
	@echo "make mc         Monte Carlo of f_u at $(MC_CORNER) (MC_RUNS=$(MC_RUNS))"
	@echo "make sim        benches at CORNERS=\"$(CORNERS)\""
	@echo "make signoff    layout of integ, DRC, LVS, guard-ring check"
	@echo "make pex        extraction and re-simulation at $(PEX_CORNERS)"
	@echo "make faults     the planted faults, each must be caught"
	@echo "make check      hold every measured figure against spec/spec.tsv, print the unmet list"
	@echo "make datasheet  docs/ from the results (needs gnuplot)"
	@echo "make selftest   the checker's and the flow's own planted faults"
	@echo "make clean      remove run/"

kit:
	@test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech" || { echo "nokit: PDK_ROOT/ihp-sg13g2/libs.tech not found"; exit 2; }
	@echo "kit: $$PDK_ROOT/ihp-sg13g2 | $$(ngspice -v 2>&1 | grep -o 'ngspice-[0-9]*' | head -1) | xschem $$(xschem -v 2>&1 | grep -o 'V[0-9.]*' | head -1) | magic $$(magic --version 2>/dev/null) | $$(klayout -v 2>/dev/null) | $$(tclsh <<< 'puts "tclsh [info patchlevel]"')"

# ---- netlists and hand sizing ------------------------------------------------------
netlist: $(NET)
$(NET): $(SCH) flow/netlist.tcl | kit
	$(TCL) flow/netlist.tcl run/netlist

run/hand/devchar/$(TYP)/meas.txt: bench/devchar.sp flow/bench.tcl $(NET)
	rm -f $(HAND)
	$(TCL) flow/bench.tcl hand devchar $(TYP)
hand: $(HAND)
$(HAND): run/hand/devchar/$(TYP)/meas.txt flow/hand.tcl
	$(TCL) flow/hand.tcl

# ---- benches: one run folder per block/bench/corner --------------------------------
define gmbench
run/gm/$(1)/$(2)/meas.txt: bench/$(1).sp flow/bench.tcl $(HAND)
	$(TCL) flow/bench.tcl gm $(1) $(2)
endef
$(foreach b,$(GM_BENCHES),$(foreach c,$(ALL_CORNERS),$(eval $(call gmbench,$(b),$(c)))))
run/integ/integ_ac/%/meas.txt: bench/integ_ac.sp flow/bench.tcl $(HAND)
	$(TCL) flow/bench.tcl integ integ_ac $*
SIM_OUT = $(foreach c,$(CORNERS),$(foreach b,$(GM_BENCHES),run/gm/$(b)/$(c)/meas.txt) run/integ/integ_ac/$(c)/meas.txt)
sim: $(SIM_OUT)

mc: run/integ/integ_mc/mc/meas.txt
run/integ/integ_mc/mc/meas.txt: bench/integ_mc.sp flow/mc.tcl run/integ/integ_ac/$(MC_CORNER)/meas.txt $(HAND) FORCE_MC
	$(TCL) flow/bench.tcl integ integ_mc $(MC_CORNER) -param mc_runs=$(MC_RUNS)
	$(TCL) flow/mc.tcl integ integ_mc integ_ac $(MC_CORNER) fu integ_fu_tol
.PHONY: FORCE_MC
FORCE_MC:

# ---- layout, sign-off, extraction --------------------------------------------------
signoff: run/integ/layout/good/signoff.ok
run/integ/layout/good/signoff.ok: $(NET) blocks/integ/integ_layout.tcl flow/layout.tcl flow/drc.tcl flow/lvs.tcl flow/ringcheck.py
	$(TCL) flow/layout.tcl good build drc lvs ring area
	touch $@
pex: run/integ/layout/good/integ_pex.spice $(foreach c,$(PEX_CORNERS),run/integ_pex/integ_ac/$(c)/meas.txt)
run/integ/layout/good/integ_pex.spice: run/integ/layout/good/signoff.ok flow/extract.tcl
	$(TCL) flow/layout.tcl good pex
run/integ_pex/integ_ac/%/meas.txt: run/integ/layout/good/integ_pex.spice bench/integ_ac.sp $(HAND)
	$(TCL) flow/bench.tcl integ_pex integ_ac $* -dut run/integ/layout/good/integ_pex.spice

# FAULT.CHECK[.CHECK that must still pass]; each one a target of its own, so -j runs them side by side
faults: $(foreach f,$(FAULTS),fault-$(f))
fault-%: $(NET) $(HAND)
	$(TCL) flow/fault.tcl $(subst ., ,$*)

# ---- the check -----------------------------------------------------------------------
CHECK_CORNERS ?= all
check:
	$(TCL) flow/check.tcl -corners $(CHECK_CORNERS)

selftest:
	$(TCL) tests/check_selftest.tcl
	$(TCL) tests/flow_selftest.tcl

# ---- CI subset --------------------------------------------------------------------------
test: kit
	$(MAKE) selftest
	$(MAKE) sim CORNERS="$(CI_CORNERS)"
	$(MAKE) mc MC_RUNS=$(MC_RUNS_CI)
	$(MAKE) signoff
	$(MAKE) pex
	$(MAKE) faults
	$(MAKE) check CHECK_CORNERS="$(subst $(space),$(comma),$(CI_CORNERS))"

datasheet:
	@command -v gnuplot >/dev/null || { command -v apt-get >/dev/null && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox >/dev/null; }
	$(TCL) flow/datasheet.tcl

clean:
	rm -rf run

# one variable, as make resolved it (tests/spec_consistency.tcl holds them against spec/)
print-%:
	@echo $($*)
