# ungyre: gm-C band-pass study on IHP SG13G2.  `make help` lists the targets.
export PDK := ihp-sg13g2
SHELL := /bin/bash
# a recipe that fails leaves no target behind (a half-written meas.txt is not a result)
.DELETE_ON_ERROR:
# a missing or empty HOME (fresh machine, CI): the tools get one inside run/
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/run/home
else ifeq ($(wildcard $(HOME)/.),)
export HOME := $(CURDIR)/run/home
endif
$(shell mkdir -p $(HOME) 2>/dev/null)
TCL := tclsh
# a recipe line prefixed with it writes one CPU-budget record (flow/timed.sh, named by the target;
# in a define: $$(TIMED)); flow/budget.tcl prints the table at the end of make and make test
TIMED = flow/timed.sh $@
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
GM_BENCHES := gm_tune gm_thd gm_ac gm_noise gm_drift gm_port gm_supply
comma := ,
empty :=
space := $(empty) $(empty)

# the plots (datasheets, the milestone, the report generators' own cases): gnuplot, installed when missing
NEED_GNUPLOT = @command -v gnuplot >/dev/null || { command -v apt-get >/dev/null && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox >/dev/null; }
NET := run/netlist/integ.spice
# the hand sizing: what the benches measure again (meas.txt), and its bias and computed values (design.txt)
HAND := run/hand/hand/$(TYP)/meas.txt run/hand/hand/$(TYP)/design.txt
SCH := cells/gm/gm.sch cells/gm/gm.sym $(wildcard blocks/*/*.sch blocks/*/*.sym)

.PHONY: all help kit netlist hand sim mc signoff pex faults check xcheck test ci-run datasheet selftest runtests clean
all: kit
	@$(TCL) flow/budget.tcl -start
	$(MAKE) sim mc signoff pex faults candidates
	$(MAKE) milestone-doc
	$(MAKE) check CHECK_CORNERS="$(subst $(space),$(comma),$(CORNERS))"
	$(MAKE) xcheck
	$(MAKE) datasheet
	$(MAKE) runtests selftest
	@$(TCL) flow/budget.tcl -make $$PPID

help:
	@echo "make            whole flow: netlists, hand sizing, benches at $(words $(CORNERS)) corners,"
	@echo "                Monte Carlo ($(MC_RUNS) runs), layout, DRC, LVS, ring check, extraction,"
	@echo "                re-simulation, planted faults, the gm candidates, the check against spec/,"
	@echo "                datasheets in docs/"
	@echo "make test       the CI subset: corners $(CI_CORNERS), Monte Carlo of $(MC_RUNS_CI) runs, the whole"
	@echo "                sign-off, every planted fault, the candidates at $(TYP), the filters marked ci in"
	@echo "                blocks/filters.tsv ($(FILTERS_CI); not run: $(or $(FILTERS_UNRUN),none)), check,"
	@echo "                xcheck and every self-test; the simulators' benches in short forms (SHORT=yes,"
	@echo "                flow/sim.tcl SHORT_FORM), which make runs beside the long ones"
	@echo "make mc         Monte Carlo at $(MC_CORNER) (MC_RUNS=$(MC_RUNS)): integ f_u, gm G, match, CMRR, offset,"
	@echo "                each simulator's element value, each filter's f0, Q and stability (nominal bias;"
	@echo "                the trimmed reading printed)"
	@echo "make sims       the five floating simulators' benches at CORNERS (impedance, ring, tuning, swing,"
	@echo "                the paper's transient); part of make sim"
	@echo "make filters    the band-pass filters' benches at CORNERS (blocks/filters.tsv: $(FILTERS)): response,"
	@echo "                noise, PSRR, DC paths, tuning, THD and f0 after the burst in steady state, stability,"
	@echo "                and their Monte Carlo; part of make sim and make mc"
	@echo "make sim        benches at CORNERS=\"$(CORNERS)\""
	@echo "make signoff    layout of integ: DRC (with antenna rules), LVS, guard ring, metal-only"
	@echo "                connectivity and fingers, area; pins after a KLayout round trip"
	@echo "make pex        extraction (pins asserted, netgen LVS) and re-simulation at $(PEX_CORNERS)"
	@echo "make faults     the planted faults of tests/faults/faults.tsv (patches applied to a copy),"
	@echo "                each caught by its checks, and the fault harness's own cases"
	@echo "make milestone  the first milestone's hand analysis of the four filters at CORNERS (with the"
	@echo "                cell again at $(QBIAS) of its bias); make milestone-doc: docs/milestone1.md"
	@echo "make check      hold every measured figure against spec/spec.tsv and every part of spec/parts.tsv"
	@echo "                against its evidence; print the one unmet list (rows, parts, stretch rows)"
	@echo "make xcheck     every figure against its second measurement (spec/xcheck.tsv); after make, also"
	@echo "                make test's short forms (run/short/) against the long ones (spec/short.tsv)"
	@echo "make datasheet  docs/ from the results (needs gnuplot): the datasheets, docs/simulators.md, each"
	@echo "                filter's datasheet with the first milestone's model against it, docs/ranking.md"
	@echo "make selftest   checks of the checks: checker, gates, flow, bad input, xcheck, spec/, frozen table,"
	@echo "                the table and the parts list against the specification, the filters' and"
	@echo "                simulators' second-value arithmetic, every min and max the flow judges or reports"
	@echo "                on planted inputs in both orders (tests/minmax.tcl), the CPU budget's records"
	@echo "make runtests   DRC verdict cases, the sign-off checkers on garbled inputs, the datasheet"
	@echo "                against run/ and the report generators on a run lacking a file (after a run)"
	@echo "make and make test end with the CPU budget (flow/budget.tcl, from the records each timed"
	@echo "                recipe line and each sign-off step wrote in run/budget/): CPU and wall seconds"
	@echo "                per bench kind x block over its corners, sign-off step x block, planted fault,"
	@echo "                self-test line, check and xcheck, the total, and make's whole process tree"
	@echo "make clean      remove run/"
	@echo "make candidates the gm candidates for linear range (cells/gm/candidates/) at every corner, same"
	@echo "                supply current: docs/gm_candidates.md, the table in cells/gm/README.md, xcheck"

# ---- transconductor candidates for a wider linear range: flow/cand.tcl, bench/gm_cand*.sp ---------
# bias at the typical corner (the reference first: the others match its supply current), then one
# run per candidate and corner, side by side under -j; the table and the second values at the end
CANDS := $(shell $(TCL) flow/cand.tcl list)
CAND_REF := $(shell $(TCL) flow/cand.tcl ref)
# the bias search's settings (flow/cand.tcl bias writes meas.txt, the idd reached, beside it)
CAND_BIAS = run/cand/$(1)/gm_cand_bias/$(TYP)/bias.txt
define candrules
$(call CAND_BIAS,$(1)): cells/gm/candidates/$(1).spice cells/gm/candidates/candidates.tsv bench/gm_cand_bias.sp flow/cand.tcl flow/bench.tcl $(NET) $(if $(filter $(1),$(CAND_REF)),,$(call CAND_BIAS,$(CAND_REF)))
	$$(TIMED) $(TCL) flow/cand.tcl bias $(1)
$(foreach k,$(ALL_CORNERS),run/cand/$(1)/gm_cand/$(k)/cand.ok): run/cand/$(1)/gm_cand/%/cand.ok: $(call CAND_BIAS,$(1)) bench/gm_cand.sp flow/dft.tcl run/param/CAND_NPER_MAX
	$$(TIMED) $(TCL) flow/cand.tcl run $(1) $$*$(if $(CAND_NPER_MAX), -nper_max $(CAND_NPER_MAX))
endef
$(foreach c,$(CANDS),$(eval $(call candrules,$(c))))
.PHONY: candidates candidates-ci
candidates: $(foreach c,$(CANDS),$(foreach k,$(ALL_CORNERS),run/cand/$(c)/gm_cand/$(k)/cand.ok))
	$(TIMED) $(TCL) flow/cand.tcl table
	$(TIMED) $(TCL) flow/xcheck.tcl -root run/cand
# CI: every candidate at the typical corner and its second values (the table wants all corners)
candidates-ci: $(foreach c,$(CANDS),run/cand/$(c)/gm_cand/$(TYP)/cand.ok)
	$(TIMED) $(TCL) flow/xcheck.tcl -root run/cand

# a run length that make and make test set differently, kept as a file (run/param/NAME holds the
# value, rewritten only when it changes): a result made with the other length is out of date, so
# `make` after `make test` runs the long forms again
run/param/%: FORCE_PARAM
	@mkdir -p $(@D); v='$($*)'; [ -f $@ ] && [ "$$(cat $@)" = "$$v" ] || echo "$$v" > $@
.PHONY: FORCE_PARAM
FORCE_PARAM:

kit:
	@test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech" || { echo "nokit: PDK_ROOT/ihp-sg13g2/libs.tech not found"; exit 2; }
	@echo "kit: $$PDK_ROOT/ihp-sg13g2 | $$(ngspice -v 2>&1 | grep -o 'ngspice-[0-9]*' | head -1) | xschem $$(xschem -v 2>&1 | grep -o 'V[0-9.]*' | head -1) | magic $$(magic --version 2>/dev/null) | $$(klayout -v 2>/dev/null) | $$(tclsh <<< 'puts "tclsh [info patchlevel]"')"

# ---- netlists and hand sizing ------------------------------------------------------
netlist: $(NET)
$(NET): $(SCH) flow/netlist.tcl | kit
	$(TIMED) $(TCL) flow/netlist.tcl run/netlist

run/hand/devchar/$(TYP)/meas.txt: bench/devchar.sp flow/bench.tcl $(NET)
	rm -f $(HAND)
	$(TIMED) $(TCL) flow/bench.tcl hand devchar $(TYP)
hand: $(HAND)
$(HAND) &: run/hand/devchar/$(TYP)/meas.txt flow/hand.tcl
	$(TIMED) $(TCL) flow/hand.tcl

# ---- benches: one run folder per block/bench/corner --------------------------------
define gmbench
run/gm/$(1)/$(2)/meas.txt: bench/$(1).sp flow/bench.tcl $(HAND)$(if $(filter gm_drift,$(1)), run/param/GM_DRIFT_NRUN)
	$$(TIMED) $(TCL) flow/bench.tcl gm $(1) $(2)$(if $(and $(filter gm_drift,$(1)),$(GM_DRIFT_NRUN)), -param nrun=$(GM_DRIFT_NRUN))
endef
$(foreach b,$(GM_BENCHES),$(foreach c,$(ALL_CORNERS),$(eval $(call gmbench,$(b),$(c)))))
# the cell as the filters drive it (bench/gm_se.sp: inp alone and balanced, each amplitude in steady
# state); flow/gmse.tcl runs it with row gm_se_drift's bound and adds the 1 % inputs and the largest drift
run/gm/gm_se/%/meas.txt: bench/gm_se.sp flow/gmse.tcl flow/bench.tcl flow/dft.tcl spec/spec.tsv $(HAND)
	$(TIMED) $(TCL) flow/gmse.tcl $*
# the cell's dynamic range, from its THD curve, noise and supply current at the same corner
run/gm/gm_dr/%/meas.txt: run/gm/gm_thd/%/meas.txt run/gm/gm_noise/%/meas.txt run/gm/gm_tune/%/meas.txt flow/dr.tcl flow/dft.tcl
	$(TIMED) $(TCL) flow/dr.tcl $*
run/integ/integ_ac/%/meas.txt: bench/integ_ac.sp flow/bench.tcl $(HAND)
	$(TIMED) $(TCL) flow/bench.tcl integ integ_ac $*

# ---- first milestone: hand analysis of the four filters (flow/milestone.tcl, docs/milestone1.md) ----
# the cell again at the biases the baseline uses (blocks gm_q, gm_n), then each filter at each corner: the
# design is made at the typical corner, the Monte Carlo prediction at the Monte Carlo corner
M1_FILTERS := $(shell $(TCL) flow/milestone.tcl list)
QBIAS := $(shell $(TCL) flow/milestone.tcl qbias)
NBIAS := $(shell $(TCL) flow/milestone.tcl nbias)
M1_BENCHES := gm_tune gm_thd gm_ac gm_noise gm_port
# the baseline's cells at its block's mirror ratios (blocks/filters.tsv): Gi, Gq at QBIAS (block gm_q),
# G1, G2 at NBIAS (block gm_n)
define gmqbench
run/gm_q/$(1)/$(2)/meas.txt: bench/$(1).sp flow/bench.tcl $(HAND) blocks/filters.tsv
	$$(TIMED) $(TCL) flow/bench.tcl gm_q $(1) $(2) -bias $(QBIAS)
run/gm_n/$(1)/$(2)/meas.txt: bench/$(1).sp flow/bench.tcl $(HAND) blocks/filters.tsv
	$$(TIMED) $(TCL) flow/bench.tcl gm_n $(1) $(2) -bias $(NBIAS)
endef
$(foreach b,$(M1_BENCHES),$(foreach c,$(ALL_CORNERS),$(eval $(call gmqbench,$(b),$(c)))))
M1_CELL = $(foreach b,$(M1_BENCHES),run/gm/$(b)/$(1)/meas.txt run/gm_q/$(b)/$(1)/meas.txt run/gm_n/$(b)/$(1)/meas.txt)
define m1rule
run/m1_$(1)/hand/$(2)/meas.txt: $(call M1_CELL,$(2)) $(call M1_CELL,$(TYP)) run/gm/gm_mc/mc/meas.txt run/integ/layout/good/signoff.ok flow/milestone.tcl flow/mna.tcl bench/m1_macro.sp
	$$(TIMED) $(TCL) flow/milestone.tcl run $(1) $(2)
endef
$(foreach f,$(M1_FILTERS),$(foreach c,$(ALL_CORNERS),$(eval $(call m1rule,$(f),$(c)))))
.PHONY: milestone milestone-doc
milestone: $(foreach f,$(M1_FILTERS),$(foreach c,$(CORNERS),run/m1_$(f)/hand/$(c)/meas.txt))
milestone-doc: milestone
	$(NEED_GNUPLOT)
	$(TIMED) $(TCL) flow/milestone.tcl doc

# ---- the five floating immittance simulators (blocks/sims.tsv, flow/sim.tcl): one deck per bench
# kind for all five; sim_sw reads the milestone's swings (typical corner); the paper's transient runs
# at the typical corner for the simulators that have one
SIMS := $(shell $(TCL) flow/sim.tcl list)
SIM_BENCHES := sim_z sim_osc sim_tune
SIM_PAPER := $(shell $(TCL) flow/sim.tcl paper)
SIM_LARGE := $(shell $(TCL) flow/sim.tcl large)
SIM_DEPS := flow/sim.tcl flow/bench.tcl flow/dft.tcl blocks/sims.tsv bench/sim_dut.inc bench/sim_ref.inc bench/sim_ideal.inc bench/sim_xc.inc $(NET) $(HAND)
M1_SWING := $(foreach f,$(M1_FILTERS),run/m1_$(f)/hand/$(TYP)/meas.txt)
# make test's short forms (SHORT=yes; flow/sim.tcl SHORT_FORM) go where the long forms go; make writes
# both, the short ones under run/short/, which flow/short.tcl holds against the long (make xcheck)
SHORT ?=
SIM_SHORTS := $(shell $(TCL) flow/sim.tcl shorts)
define simrule
run/$(1)/$(2)/%/meas.txt: bench/$(2).sp $(SIM_DEPS) $(if $(filter sim_sw,$(2)),$$(M1_SWING))$(if $(filter $(2),$(SIM_SHORTS)), run/param/SHORT$(if $(SHORT), spec/short.tsv))
	$$(TIMED) $(TCL) flow/sim.tcl run $(1) $(2) $$*$(if $(and $(SHORT),$(filter $(2),$(SIM_SHORTS))), -form short)
run/short/$(1)/$(2)/%/meas.txt: bench/$(2).sp $(SIM_DEPS) spec/short.tsv $(if $(filter sim_sw,$(2)),$$(M1_SWING))
	$$(TIMED) $(TCL) flow/sim.tcl run $(1) $(2) $$* -form short -under short
endef
$(foreach s,$(SIMS),$(foreach b,$(SIM_BENCHES) sim_sw sim_paper,$(eval $(call simrule,$(s),$(b)))))
SIM_RUNS = $(foreach s,$(SIMS),$(foreach b,$(SIM_BENCHES),$(foreach c,$(CORNERS),run/$(s)/$(b)/$(c)/meas.txt))) \
	$(foreach s,$(SIM_LARGE),$(foreach c,$(CORNERS),run/$(s)/sim_sw/$(c)/meas.txt)) $(foreach s,$(SIM_PAPER),run/$(s)/sim_paper/$(TYP)/meas.txt) \
	$(if $(SHORT),,$(foreach s,$(SIMS),$(foreach b,$(filter $(SIM_SHORTS),$(SIM_BENCHES)),$(foreach c,$(CORNERS),run/short/$(s)/$(b)/$(c)/meas.txt))) \
	$(if $(filter sim_sw,$(SIM_SHORTS)),$(foreach s,$(SIM_LARGE),$(foreach c,$(CORNERS),run/short/$(s)/sim_sw/$(c)/meas.txt))))
.PHONY: sims
sims: $(SIM_RUNS)

# ---- the band-pass filters (blocks/filters.tsv, flow/filt.tcl): one deck per bench kind for every
# filter, each run on the block's netlist with the benches' probes (run/netlist/BLOCK_probe.spice).
# filt_thd drives the f0 filt_ac found at its corner, each amplitude until the output is in steady
# state (bench/filt_thd.sp), the same in make and make test; the Monte Carlo reads its window about
# spec/mc.tsv's f0 and the corner's own (filt_ac there), and its printed trimmed reading takes the bias
# of filt_tune's search at its corner
FILTERS := $(shell $(TCL) flow/filt.tcl list)
# make test runs only the filters blocks/filters.tsv marks ci = yes; check names the others as not judged
FILTERS_CI := $(shell $(TCL) flow/filt.tcl list ci)
FILTERS_UNRUN := $(shell $(TCL) flow/filt.tcl list unrun)
FILT_BENCHES := filt_ac filt_tune filt_osc filt_thd
# make test's short forms of the 400-period runs: the candidates' THD (the settling att) and the
# cell's drift bench (gm_drift's nrun) cut to this many periods
CAND_NPER_CI := 40
GM_DRIFT_NRUN_CI := 40
FILT_DEPS := flow/filt.tcl flow/bench.tcl flow/dft.tcl flow/common.tcl blocks/filters.tsv bench/filt_dut.inc bench/filt_bp.inc spec/spec.tsv $(HAND)
run/netlist/%_probe.spice: $(NET) flow/filt.tcl blocks/filters.tsv
	$(TIMED) $(TCL) flow/filt.tcl probe $*
define filtrule
run/$(1)/filt_ac/%/meas.txt: bench/filt_ac.sp $(FILT_DEPS) run/netlist/$(1)_probe.spice
	$$(TIMED) $(TCL) flow/filt.tcl run $(1) filt_ac $$*
run/$(1)/filt_tune/%/meas.txt: bench/filt_tune.sp $(FILT_DEPS) run/netlist/$(1)_probe.spice
	$$(TIMED) $(TCL) flow/filt.tcl run $(1) filt_tune $$*
run/$(1)/filt_osc/%/meas.txt: bench/filt_osc.sp $(FILT_DEPS) run/netlist/$(1)_probe.spice
	$$(TIMED) $(TCL) flow/filt.tcl run $(1) filt_osc $$*
run/$(1)/filt_thd/%/meas.txt: bench/filt_thd.sp $(FILT_DEPS) run/$(1)/filt_ac/%/meas.txt run/param/SHORT$(if $(SHORT), spec/short.tsv)
	$$(TIMED) $(TCL) flow/filt.tcl run $(1) filt_thd $$*$(if $(SHORT), -form short)
run/short/$(1)/filt_thd/%/meas.txt: bench/filt_thd.sp $(FILT_DEPS) spec/short.tsv run/$(1)/filt_ac/%/meas.txt
	$$(TIMED) $(TCL) flow/filt.tcl run $(1) filt_thd $$* -form short -under short
run/$(1)/filt_mc/mc/meas.txt: bench/filt_mc.sp $(FILT_DEPS) run/$(1)/filt_tune/$(MC_CORNER)/meas.txt run/$(1)/filt_ac/$(MC_CORNER)/meas.txt FORCE_MC
	$$(TIMED) $(TCL) flow/filt.tcl run $(1) filt_mc $(MC_CORNER) -param mc_runs=$(MC_RUNS) -param seed_first=$(MC_SEED)
endef
$(foreach f,$(FILTERS),$(eval $(call filtrule,$(f))))
# make runs filt_thd's short form (make test's: the THD row's amplitude alone) beside the long one
FILT_RUNS = $(foreach f,$(FILTERS),$(foreach b,$(FILT_BENCHES),$(foreach c,$(CORNERS),run/$(f)/$(b)/$(c)/meas.txt))) \
	$(if $(SHORT),,$(foreach f,$(FILTERS),$(foreach c,$(CORNERS),run/short/$(f)/filt_thd/$(c)/meas.txt)))
.PHONY: filters
filters: $(FILT_RUNS) $(foreach f,$(FILTERS),run/$(f)/filt_mc/mc/meas.txt)

# every bench at CORNERS (after the simulators' and filters' lists: a rule's prerequisites are expanded where it stands)
SIM_OUT = $(foreach c,$(CORNERS),$(foreach b,$(GM_BENCHES) gm_dr gm_se,run/gm/$(b)/$(c)/meas.txt) run/integ/integ_ac/$(c)/meas.txt) $(SIM_RUNS) $(FILT_RUNS)
sim: $(SIM_OUT)

mc: run/integ/integ_mc/mc/meas.txt run/gm/gm_mc/mc/meas.txt $(foreach s,$(SIMS),run/$(s)/sim_mc/mc/meas.txt) $(foreach f,$(FILTERS),run/$(f)/filt_mc/mc/meas.txt)
# each simulator's element value under mismatch (spread printed, yield within sim_val_tol)
run/%/sim_mc/mc/meas.txt: run/%/sim_z/$(MC_CORNER)/meas.txt bench/sim_mc.sp $(SIM_DEPS) FORCE_MC
	$(TIMED) $(TCL) flow/sim.tcl run $* sim_mc $(MC_CORNER) -param mc_runs=$(MC_RUNS) -param seed_first=$(MC_SEED)
	$(TIMED) $(TCL) flow/mc.tcl $* sim_mc sim_z $(MC_CORNER) val_f0 $*_val_f0_tol
run/integ/integ_mc/mc/meas.txt: bench/integ_mc.sp flow/mc.tcl run/integ/integ_ac/$(MC_CORNER)/meas.txt $(HAND) FORCE_MC
	$(TIMED) $(TCL) flow/bench.tcl integ integ_mc $(MC_CORNER) -param mc_runs=$(MC_RUNS) -param seed_first=$(MC_SEED)
	$(TIMED) $(TCL) flow/mc.tcl integ integ_mc integ_ac $(MC_CORNER) fu integ_fu_tol
# the cell's mismatch spread: G (yield within gm_G_nom_tol), worst output match, CMRR, DC offset
run/gm/gm_mc/mc/meas.txt: bench/gm_mc.sp flow/mc.tcl run/gm/gm_tune/$(MC_CORNER)/meas.txt $(HAND) FORCE_MC
	$(TIMED) $(TCL) flow/bench.tcl gm gm_mc $(MC_CORNER) -param mc_runs=$(MC_RUNS) -param seed_first=$(MC_SEED)
	$(TIMED) $(TCL) flow/mc.tcl gm gm_mc gm_tune $(MC_CORNER) G_nom gm_G_nom_tol match_pct:max:match_max_pct cmrr_db:min:cmrr_min_db ioff_A:absmax:ioff_max_A
.PHONY: FORCE_MC
FORCE_MC:

# ---- layout, sign-off, extraction --------------------------------------------------
LAYOUT_DEPS := $(NET) blocks/integ/integ_layout.tcl flow/layout.tcl flow/drc.tcl flow/lvs.tcl flow/ringcheck.py flow/conncheck.py
signoff: run/integ/layout/good/signoff.ok run/integ/layout/roundtrip/signoff.ok
run/integ/layout/good/signoff.ok: $(LAYOUT_DEPS)
	$(TCL) flow/layout.tcl good build drc lvs ring conn area
	touch $@
# the good layout after a KLayout round trip: the extraction's pins must still be the schematic's
run/integ/layout/roundtrip/signoff.ok: $(LAYOUT_DEPS) flow/extract.tcl flow/pinorder.tcl flow/lvs_netgen.tcl
	$(TCL) flow/layout.tcl roundtrip build roundtrip pex netgen
	touch $@
pex: run/integ/layout/good/pex.ok $(foreach c,$(PEX_CORNERS),run/integ_pex/integ_ac/$(c)/meas.txt)
# extraction (its pins asserted against the schematic) and netgen LVS of that very netlist
run/integ/layout/good/pex.ok: run/integ/layout/good/signoff.ok flow/extract.tcl flow/pinorder.tcl flow/lvs_netgen.tcl
	$(TCL) flow/layout.tcl good pex netgen
	touch $@
run/integ_pex/integ_ac/%/meas.txt: run/integ/layout/good/pex.ok bench/integ_ac.sp $(HAND)
	$(TIMED) $(TCL) flow/bench.tcl integ_pex integ_ac $* -dut run/integ/layout/good/integ_pex.spice

# the planted faults of tests/faults/faults.tsv, one target each so that -j runs them side by
# side; each is a patch that tests/fault.tcl applies to a copy in run/faults/<fault>/
PLANTED := $(shell $(TCL) tests/fault.tcl -list)
faults: $(foreach f,$(PLANTED),fault-$(f)) fault-harness
fault-%: $(NET) $(HAND)
	$(TIMED) $(TCL) tests/fault.tcl $*
fault-harness: $(NET) $(HAND)
	$(TIMED) $(TCL) tests/fault_selftest.tcl

# ---- the checks ----------------------------------------------------------------------
CHECK_CORNERS ?= all
CHECK_UNRUN ?=
# the unmet list (flow/check.tcl) and the listed misses (tests/misses.tcl), both printed whichever fails
check:
	@$(TIMED) $(TCL) flow/check.tcl -corners $(CHECK_CORNERS)$(if $(CHECK_UNRUN), -unrun $(CHECK_UNRUN))$(if $(SHORT), -short spec/short.tsv); c=$$?; $(TIMED) $(TCL) tests/misses.tcl; m=$$?; [ $$c -eq 0 ] && [ $$m -eq 0 ]
# every figure measured twice; in make, the short forms' too and each against its long form
xcheck:
	$(TIMED) $(TCL) flow/xcheck.tcl
	$(if $(SHORT),,$(TIMED) $(TCL) flow/short.tcl)
	$(if $(SHORT),,$(TIMED) $(TCL) flow/xcheck.tcl -root run/short)
# the checks of the checks (no simulation): checker, gates, flow, bad input, xcheck, spec/.
# `make` runs runtests beside selftest (make -j): every test writes only folders of its own
# (run/tests/<test>, run/selftest_flow, run/datasheet_check, run/param/SELFTEST_STAMP, or TMPDIR
# with its pid), and tests/badinput.tcl compares each case's own copy of the repository, never
# the shared run/ (its guard case concurrent_writer writes run/ beside a case to hold it so)
# one target a test, so that make -j runs them side by side (each writes only folders of its own,
# above); timed under the group's name (selftest: gates, runtests: pex_repeat)
SELFTESTS := check_selftest gates flow_selftest badinput xcheck_selftest spec_consistency frozen_table spec_text \
	parts_text sim_second filt_second deck_largest minmax misses_selftest budget_selftest short_selftest
RUNTESTS := drc_selftest signoff_selftest datasheet_check docgen_missing pex_repeat
.PHONY: need-gnuplot $(addprefix selftest-,$(SELFTESTS)) $(addprefix runtests-,$(RUNTESTS))
selftest: $(addprefix selftest-,$(SELFTESTS))
$(addprefix selftest-,$(SELFTESTS)): selftest-%:
	flow/timed.sh selftest $(TCL) tests/$*.tcl
need-gnuplot:
	$(NEED_GNUPLOT)
# the checks that need a run: DRC verdicts on the good run, the datasheet against run/, the report
# generators on a view of run/ lacking a file
runtests: $(addprefix runtests-,$(RUNTESTS))
$(addprefix runtests-,$(RUNTESTS)): runtests-%: | need-gnuplot
	flow/timed.sh runtests $(TCL) tests/$*.tcl

# ---- CI subset --------------------------------------------------------------------------
# the netlists and the hand sizing first (tests/badinput.tcl copies them into its cases' trees),
# then the self-tests beside the CI's benches, then check, xcheck and runtests side by side (-O:
# each target's output in one piece)
ci-run: sim mc signoff pex faults candidates-ci milestone
test: kit
	@$(TCL) flow/budget.tcl -start
	$(MAKE) netlist hand
	$(MAKE) -O selftest ci-run CORNERS="$(CI_CORNERS)" MC_RUNS=$(MC_RUNS_CI) CAND_NPER_MAX=$(CAND_NPER_CI) GM_DRIFT_NRUN=$(GM_DRIFT_NRUN_CI) FILTERS="$(FILTERS_CI)" SHORT=yes
	$(MAKE) -O check xcheck runtests CHECK_CORNERS="$(subst $(space),$(comma),$(CI_CORNERS))" CHECK_UNRUN="$(subst $(space),$(comma),$(FILTERS_UNRUN))" SHORT=yes
	@echo "test: all passed"
	@$(TCL) flow/budget.tcl -make $$PPID

datasheet:
	$(NEED_GNUPLOT)
	$(TIMED) $(TCL) flow/datasheet.tcl
	$(TIMED) $(TCL) flow/simdoc.tcl
	$(TIMED) $(TCL) flow/filtdoc.tcl

clean:
	rm -rf run

# one variable, as make resolved it (tests/spec_consistency.tcl holds them against spec/)
print-%:
	@echo $($*)
