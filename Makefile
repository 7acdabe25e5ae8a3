# hogdband: `make` draws the core and runs every bench at typical (tt, 2.5 V, 27 C) on
# the extracted core, then prints the results table; `make check` draws the core, runs
# the whole sign-off of both configurations and the pending list, then extracts the core,
# writes the views and runs the tests (the symbol's test compares with the sign-off run).
PYTHON  ?= python3
VENV    := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG  := signoff/hogdband.toml
CORE    := signoff/core.toml
BENCHES := sparam noise stage_input stage_gain power imbalance model
TYP     := --corner tt --at vdd=2.5 --at temp=27

.PHONY: all results check test signoff venv
all: results

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# One bench after another, each in its own run folder; the tables are joined. A bench
# whose row is missed still gives its table; one that gives no table fails the target.
# The drawn cells are simulated from their extraction (their layout keys in $(CONFIG)).
results: venv layout
	@mkdir -p build
	@for b in $(BENCHES); do rm -f build/signoff/hogdband.sim.$$b/spec/table.md; \
	  signoff sim $(CONFIG) $$b $(TYP) > build/sim.$$b.log 2>&1; \
	  test -s build/signoff/hogdband.sim.$$b/spec/table.md || { cat build/sim.$$b.log; exit 1; }; done
	@echo "Results at typical (tt, 2.5 V, 27 C), extracted core; runs in build/signoff/hogdband.sim.BENCH/"
	@head -2 build/signoff/hogdband.sim.sparam/spec/table.md
	@for b in $(BENCHES); do tail -n +3 build/signoff/hogdband.sim.$$b/spec/table.md; done
	@grep -h "tt temp=27.0 vdd=2.5" build/sim.*.log | grep -v "^row" | tr -s ' '

# The tests of the cuts (tests/test_cuts.py, design review R16, R22) read the drawing's
# links (build/gds/links.json, `make layout`) and the extracted cores (`make extract`);
# the symbol's test (tests/test_symbol.py, design review R24) runs the delivered netlist
# (`make views`) and compares it with the last sign-off run's model bench at tt (`make
# signoff`); those of the noise view (tests/test_noiseview.py) read its files (`make
# views`, which runs noise-view). Each fails where what it reads is missing.
test: venv layout extract views
	$(VENV)/bin/python -m pytest -q

# Both configurations run whole, one after the other; either failing fails the target.
signoff: venv layout
	signoff run $(CONFIG); s1=$$?; signoff run $(CORE); s2=$$?; \
	  echo "== signoff/pending"; cat signoff/pending; test $$s1 -eq 0 -a $$s2 -eq 0

# The sign-off first: the symbol's test reads its run.
check: signoff test

# Design runs (recorded in docs/review.md): Lfb of the gain stage and the supply feed,
# each at fast, 2.625 V, -20 C, where stability margin is least.
FASTCOLD := --corner fast --at vdd=2.625 --at temp=-20
SLOWHOT  := --corner slow --at vdd=2.375 --at temp=85
.PHONY: lfb-sweep supply-sweep
lfb-sweep supply-sweep: venv
	signoff sim $(CONFIG) $(subst -,_,$@) $(FASTCOLD)

# Design review 10, R7 and R22: the whole amplifier and each stage alone with every
# put-back inductance 50% up (kret 1.5 scales them all, the cuts of cells/cuts.spice: the
# CB base links, the emitters' links to their bypass plates, and the returns of the
# units, the bypass plates and C1; not the strip), at fast, 2.625 V, -20 C.
# signoff sim exits 1 where a row is missed (Sdd22 at fast, -20 C is on signoff/pending);
# the run fails where any figure is not measured.
.PHONY: returns-up
returns-up: venv
	@mkdir -p build
	-signoff sim $(CONFIG) sparam stage_input stage_gain -j 4 $(FASTCOLD) --at kret=1.5 \
	  --out build/signoff/returns_up > build/returns_up.log 2>&1
	@cat build/returns_up.log; ! grep -q "not measured" build/returns_up.log

# Design review R27: the divider sweep. Every stage's CB bases moved by dvcb volts from
# the divider's tap (a DC source in each 300 fF unit's feed, 0 V in the product) at slow,
# 2.375 V, 85 C (gain, band and NF least; Q1 nearest saturation) and at fast, 2.625 V,
# -20 C (VCE(Q2) largest; stability, Sdd11, Sdd22): sparam, noise and both stages alone,
# each corner in its own run folder; hogdband/dividersweep.py prints the table of each.
# signoff sim exits 1 where a row is missed; the target fails where a figure is not
# measured (in the log or in the table).
DVCB := -0.05,0,0.05,0.1,0.15,0.2,0.25
.PHONY: divider-sweep
divider-sweep: venv
	@mkdir -p build
	for c in "slow $(SLOWHOT)" "fast $(FASTCOLD)"; do set -- $$c; n=$$1; shift; \
	  signoff sim $(CONFIG) sparam noise stage_input stage_gain -j 2 "$$@" --at dvcb=$(DVCB) \
	    --out build/signoff/divider_sweep.$$n > build/divider_sweep.$$n.log 2>&1; \
	  ! grep -q "not measured" build/divider_sweep.$$n.log || { cat build/divider_sweep.$$n.log; exit 1; }; done
	$(VENV)/bin/python -m hogdband.dividersweep build/signoff/divider_sweep.slow build/signoff/divider_sweep.fast

# Design review R39: leakage at ngspice's gmin sets the parked cascode node, so the standby
# and powerup benches run once at two gmin values (1e-12 S, ngspice's default and the
# benches', and 1e-10 S) at the 12 points, extracted; hogdband/standby.py tables the
# largest VCE, the SOA warnings, the standby currents and the park's level (recorded in
# docs/review.md, R39).
# signoff sim exits 1 where a row is missed; the target fails where a figure is missing.
.PHONY: standby-gmin
standby-gmin: venv layout
	@mkdir -p build
	-signoff sim $(CONFIG) standby powerup -j 4 --corner tt,slow,fast --at vdd=2.375,2.625 --at temp=-20,85 \
	  --at gmin=1e-12,1e-10 --out build/signoff/standby_gmin > build/standby_gmin.log 2>&1
	@cat build/standby_gmin.log; ! grep -q "not measured" build/standby_gmin.log
	$(VENV)/bin/python -m hogdband.standby build/signoff/standby_gmin

# The power-up's rise time (design review R40): the powerup bench with the supply rising in
# 1 us and 20 ns instead of 10 us, at slow and fast, 2.625 V, -20 and 85 C, extracted. The
# parked CB bases lag a fast supply; the datasheet states the rise time it needs from this
# run. Rows are expected to miss here (signoff sim exits 1); a figure not measured fails.
.PHONY: standby-ramp
standby-ramp: venv layout
	@mkdir -p build
	-signoff sim $(CONFIG) powerup -j 4 --corner slow,fast --at vdd=2.625 --at temp=-20,85 \
	  --at tramp=1u,20n --out build/signoff/standby_ramp > build/standby_ramp.log 2>&1
	@cat build/standby_ramp.log; ! grep -q "not measured" build/standby_ramp.log

# Design review R1: each core alone (the gain core, incore = 0, and the input core, 1; no
# matching lines, the cuts' put-back inductances kept) against its whole loop Lfb = l_loop + strip (the strip swept from 0),
# Rollet k dd and cc at 132 and 140 GHz and the largest Lfb with k >= 1 with the strip
# that reaches it, at tt (2.5 V, 27 C) and at fast (2.625 V, -20 C); each corner in its
# own run folder.
.PHONY: core-k
core-k: venv
	signoff sim $(CONFIG) core_k -j 2 $(TYP) --at incore=0,1 --out build/signoff/core_k.tt
	signoff sim $(CONFIG) core_k -j 2 $(FASTCOLD) --at incore=0,1 --out build/signoff/core_k.fast

# Design review R4: each stage's core MAG (core_k, both cores; gmax_dd_140_db_stripS at the
# product's strip S: 9p2 for the gain stage, 0 for the input stage) and
# the stage's own MAG (stage benches, gmax_dd_140_db) at tt 2.5 V 27 C, slow 2.375 V 85 C
# and fast 2.625 V -20 C; their difference is the loss of the stage's networks.
.PHONY: core-mag
core-mag: venv
	for c in "tt $(TYP)" "slow $(SLOWHOT)" "fast $(FASTCOLD)"; do set -- $$c; n=$$1; shift; \
	  signoff sim $(CONFIG) core_k -j 2 "$$@" --at incore=0,1 --out build/signoff/core_mag.$$n.core && \
	  { signoff sim $(CONFIG) stage_input stage_gain -j 2 "$$@" --out build/signoff/core_mag.$$n.stage \
	    > build/core_mag.$$n.log 2>&1; cat build/core_mag.$$n.log; ! grep -q "not measured" build/core_mag.$$n.log; } \
	  || exit 1; done

# Design review R17: the per-stage gain budget at 140 GHz at slow, 2.375 V, 85 C and at fast,
# 2.625 V, -20 C (the command bench budget, hogdband/budget.py): each corner's table in its
# run folder (budget.md), both joined in build/budget.md and printed.
.PHONY: budget
budget: venv layout
	@mkdir -p build
	for c in "slow $(SLOWHOT)" "fast $(FASTCOLD)"; do set -- $$c; n=$$1; shift; \
	  signoff sim $(CONFIG) budget "$$@" --out build/signoff/budget.$$n > build/budget.$$n.log 2>&1 \
	    || { cat build/budget.$$n.log; exit 1; }; done
	cat build/signoff/budget.slow/spec/budget/*/budget.md build/signoff/budget.fast/spec/budget/*/budget.md > build/budget.md
	@cat build/budget.md

# Design review R18: the bound of any lossless output network on Sdd22 at 140 GHz over the
# 12 points, on this design's Touchstone (the sparam bench at the 12 points, then
# hogdband/output_bound.py). signoff sim exits 1 where a row is missed; the target fails
# only where a point gave no Touchstone or the bound could not be computed. OUTPUT_J
# ngspice runs at a time (4; a helper sharing the machine runs `make output-search OUTPUT_J=2`).
OUTPUT_J ?= 4
.PHONY: output-bound
output-bound: venv layout
	@mkdir -p build
	-signoff sim $(CONFIG) sparam -j $(OUTPUT_J) --corner tt,slow,fast --at vdd=2.375,2.625 --at temp=-20,85 \
	  --out build/signoff/output_bound > build/output_bound.log 2>&1
	$(VENV)/bin/python -m hogdband.output_bound build/signoff/output_bound | tee build/output_bound.txt

# Design review R33: the output search on the same run as output-bound (which it reruns):
# the lossless bound's least cost at the point where Sdd21 at 140 GHz is least, and ladders
# of one to four elements after the output pins over 132 to 148 GHz at the 12 points
# (hogdband/output_search.py, about 8 min on one core). Its text and table go to
# build/signoff/output_bound/output_search.md and into the output-search blocks of
# docs/review.md and docs/attempts/s22_140_analysis.md; the log is build/output_search.txt.
# The target fails where a point gave no Touchstone or the search could not run.
.PHONY: output-search
output-search: output-bound
	$(VENV)/bin/python -m hogdband.output_search build/signoff/output_bound \
	  --md build/signoff/output_bound/output_search.md --doc docs/review.md \
	  --doc docs/attempts/s22_140_analysis.md > build/output_search.txt || { cat build/output_search.txt; exit 1; }
	@cat build/output_search.txt

# The three attempts on s22_140 that the lock names (docs/attempts/s22_140_N.md, N = 1, 2, 3;
# design review R33): each clones the repository at its commit (uncommitted changes are not
# in the copy) into build/attempts/s22_140_N, applies docs/attempts/s22_140_N.patch there,
# redraws the copy's layout (attempt 3 changes lna_gain's drawing) and runs the sparam bench
# at the 12 points once for each --at setting listed in S22_AT_N (a quoted string each), into
# the copy's build/signoff/s22_140_N.K. hogdband/attempts.py then tables each setting's worst
# over the points into build/attempts/s22_140_N.md. The product is never edited. signoff sim
# exits 1 where a row is missed; the target fails where a figure is not measured.
POINTS12 := --corner tt,slow,fast --at vdd=2.375,2.625 --at temp=-20,85
S22_AT_1 := "--at att1_l=40e-12,45e-12,50e-12 --at att1_c=20e-15,24e-15,28e-15" "--at att1_c=1e-21 --at att1_cw=3.6e-6"
S22_AT_2 := "--at att2_l=1e-15,15e-12,30e-12,40e-12 --at att2_r=100,150,300,1e12"
S22_AT_3 := "--at att3_lc=50.5e-12,51e-12,51.5e-12,51.9e-12,52e-12,52.5e-12,53e-12,53.5e-12"
.PHONY: s22-attempts s22-attempt-1 s22-attempt-2 s22-attempt-3
s22-attempts: s22-attempt-1 s22-attempt-2 s22-attempt-3
s22-attempt-1 s22-attempt-2 s22-attempt-3: s22-attempt-%: venv
	@mkdir -p build/attempts
	rm -rf build/attempts/s22_140_$* build/attempts/s22_140_$*.md
	git clone -q . build/attempts/s22_140_$*
	git -C build/attempts/s22_140_$* apply $(CURDIR)/docs/attempts/s22_140_$*.patch
	$(MAKE) -C build/attempts/s22_140_$* layout > build/attempts/s22_140_$*.layout.log 2>&1 || \
	  { cat build/attempts/s22_140_$*.layout.log; exit 1; }
	k=0; for at in $(S22_AT_$*); do k=$$((k + 1)); \
	  (cd build/attempts/s22_140_$* && signoff sim signoff/hogdband.toml sparam -j 2 $(POINTS12) $$at \
	    --out build/signoff/s22_140_$*.$$k > ../s22_140_$*.$$k.log 2>&1); \
	  ! grep -q "not measured" build/attempts/s22_140_$*.$$k.log || { cat build/attempts/s22_140_$*.$$k.log; exit 1; }; \
	  echo "Setting $$k, \`$$at\` (build/attempts/s22_140_$*/build/signoff/s22_140_$*.$$k):" >> build/attempts/s22_140_$*.md; \
	  echo >> build/attempts/s22_140_$*.md; \
	  $(VENV)/bin/python -m hogdband.attempts build/attempts/s22_140_$*/build/signoff/s22_140_$*.$$k/spec/values.csv \
	    --rows s22_140,s21_140,s21_band,mu_dd_chain >> build/attempts/s22_140_$*.md || exit 1; \
	  echo >> build/attempts/s22_140_$*.md; done
	@cat build/attempts/s22_140_$*.md

# The three attempts on the crossing slow_rcbcs (docs/attempts/crossing_N.md, N = 1, 2, 3;
# docs/failures.md 46) and the run of its cause (N = cause: the six small series MIMs given
# their wcs capacitance at the bcs corner, docs/attempts/crossing_analysis.md): each clones the repository at its commit (uncommitted changes are
# not in the copy) into build/attempts/crossing_N, applies docs/attempts/crossing_N.patch,
# redraws the copy's layout and runs the sparam and noise benches at the 20 points (the
# lock's corners and the crossings, each at 2.375 and 2.625 V and -20 and 85 C) once for
# each --at setting in CROSS_AT_N, and the stage benches at fast and fast_rcwcs (where
# each stage's mu is least); hogdband/attempts.py tables each setting's worst over the
# points into build/attempts/crossing_N.md. The product is never edited. signoff sim exits
# 1 where a row is missed; the target fails where a figure is not measured.
POINTS20 := --at vdd=2.375,2.625 --at temp=-20,85
CROSS_ROWS := s21_140,s21_band,nf_140,s11_140,s22_140,mu_dd_chain,mu_cc_chain
CROSS_AT_1 := ""
CROSS_AT_2 := "--at att2_sh=80e-12,90e-12,100e-12 --at att2_se=100e-12"
CROSS_AT_3 := ""
CROSS_AT_cause := ""
.PHONY: crossing-attempts crossing-attempt-1 crossing-attempt-2 crossing-attempt-3 crossing-attempt-cause
crossing-attempts: crossing-attempt-1 crossing-attempt-2 crossing-attempt-3 crossing-attempt-cause
crossing-attempt-1 crossing-attempt-2 crossing-attempt-3 crossing-attempt-cause: crossing-attempt-%: venv
	@mkdir -p build/attempts
	rm -rf build/attempts/crossing_$* build/attempts/crossing_$*.md
	git clone -q . build/attempts/crossing_$*
	git -C build/attempts/crossing_$* apply $(CURDIR)/docs/attempts/crossing_$*.patch
	$(MAKE) -C build/attempts/crossing_$* layout > build/attempts/crossing_$*.layout.log 2>&1 || \
	  { cat build/attempts/crossing_$*.layout.log; exit 1; }
	k=0; for at in $(CROSS_AT_$*); do k=$$((k + 1)); \
	  (cd build/attempts/crossing_$* && signoff sim signoff/hogdband.toml sparam noise -j 4 $(POINTS20) $$at \
	    --out build/signoff/crossing_$*.$$k > ../crossing_$*.$$k.log 2>&1); \
	  ! grep -q "not measured" build/attempts/crossing_$*.$$k.log || { cat build/attempts/crossing_$*.$$k.log; exit 1; }; \
	  echo "Setting $$k, \`$$at\` (build/attempts/crossing_$*/build/signoff/crossing_$*.$$k), the sparam and noise benches:" >> build/attempts/crossing_$*.md; \
	  echo >> build/attempts/crossing_$*.md; \
	  $(VENV)/bin/python -m hogdband.attempts build/attempts/crossing_$*/build/signoff/crossing_$*.$$k/spec/values.csv \
	    --rows $(CROSS_ROWS) >> build/attempts/crossing_$*.md || exit 1; \
	  echo >> build/attempts/crossing_$*.md; \
	  (cd build/attempts/crossing_$* && signoff sim signoff/hogdband.toml stage_input stage_gain -j 4 \
	    --corner fast,fast_rcwcs $(POINTS20) $$at --out build/signoff/crossing_$*.$$k.stages > ../crossing_$*.$$k.stages.log 2>&1); \
	  ! grep -q "not measured" build/attempts/crossing_$*.$$k.stages.log || { cat build/attempts/crossing_$*.$$k.stages.log; exit 1; }; \
	  echo "The same setting, the stage benches at fast and fast_rcwcs (crossing_$*.$$k.stages):" >> build/attempts/crossing_$*.md; \
	  echo >> build/attempts/crossing_$*.md; \
	  $(VENV)/bin/python -m hogdband.attempts build/attempts/crossing_$*/build/signoff/crossing_$*.$$k.stages/spec/values.csv \
	    --rows mu_dd_input,mu_cc_input,mu_dd_gain,mu_cc_gain >> build/attempts/crossing_$*.md || exit 1; \
	  echo >> build/attempts/crossing_$*.md; done
	@cat build/attempts/crossing_$*.md

# Design review R9: dB S31, dB S42 and the imbalance at 140 GHz for +10% area of each HBT
# alone, at tt, 2.5 V, 27 C: the command bench area_sens (hogdband/sensitivity.py, models
# and leaf cells from the sign-off run); recorded in docs/review.md.
.PHONY: area-sens
area-sens: venv
	signoff sim $(CONFIG) area_sens -j 1 $(TYP)

# Design review R8: Sdd21 at 140 GHz and over the band with iref 10% low, nominal and 10%
# high: the sparam bench with --at ireffac=0.9,1,1.1, at tt (2.5 V, 27 C) and at slow
# (2.375 V, 85 C). signoff sim exits 1 where a row is missed (at slow, 85 C the gain and the
# band fall under their rows with iref 10% low); each run fails where a figure is not measured.
.PHONY: iref-sens
iref-sens: venv
	@mkdir -p build
	for c in "tt $(TYP)" "slow $(SLOWHOT)"; do set -- $$c; n=$$1; shift; \
	  signoff sim $(CONFIG) sparam -j 3 "$$@" --at ireffac=0.9,1,1.1 --out build/signoff/iref_sens.$$n \
	    > build/iref_sens.$$n.log 2>&1; cat build/iref_sens.$$n.log; \
	  ! grep -q "not measured" build/iref_sens.$$n.log || exit 1; done

# Gain set by iref (architecture, "Beyond the specification: modes and views"; design review
# R34): the sparam bench (Sdd21 at 140 GHz, the band's least, the peak and its frequency,
# Sdd11), the noise bench (NF at 140 GHz) and the power bench with the reference at 0.25,
# 0.5, 0.75 and 1 times its law, at tt, 2.5 V, 27 C, at slow, 2.375 V, 85 C and at fast,
# 2.625 V, -20 C, each corner in its own run folder (build/signoff/iref_steps.CORNER);
# hogdband/irefsteps.py prints the table and the steps the datasheet offers. The mu at each
# step is the project's rows bias_mu_fast_cold and bias_mu_slow_hot (bias_steps bench), run
# by `make signoff`. signoff sim exits 1 where a row is missed (the gain rows at the lower
# steps); the target fails where a step gave no figure.
IREF_STEPS := 0.25,0.5,0.75,1
.PHONY: iref-steps
iref-steps: venv layout
	@mkdir -p build
	for c in "tt $(TYP)" "slow $(SLOWHOT)" "fast $(FASTCOLD)"; do set -- $$c; n=$$1; shift; \
	  signoff sim $(CONFIG) sparam noise power -j 2 "$$@" --at ireffac=$(IREF_STEPS) \
	    --out build/signoff/iref_steps.$$n > build/iref_steps.$$n.log 2>&1; \
	  ! grep -q "not measured" build/iref_steps.$$n.log || { cat build/iref_steps.$$n.log; exit 1; }; done
	$(VENV)/bin/python -m hogdband.irefsteps build/signoff/iref_steps --steps $(IREF_STEPS)

# Supply power (pdc_mw), the vcc pin's current without iref (ivcc_ma, design review R36),
# iref and the branch ratios at the 12 points, for the datasheet (design review R8). The
# power row bounds tt only, so signoff reports it missed at the 85 C points; the target
# fails only if any of the 12 points gave no pdc_mw or no ivcc_ma.
.PHONY: power-corners
power-corners: venv
	@mkdir -p build
	-signoff sim $(CONFIG) power -j 2 --corner tt,slow,fast --at vdd=2.375,2.625 --at temp=-20,85 \
	  --out build/signoff/power_corners | tee build/power_corners.log
	@test $$(grep -c '^power,.*,mW,' build/signoff/power_corners/spec/values.csv) -eq 12 || \
	  { echo "power-corners: not every one of the 12 points gave pdc_mw"; exit 1; }
	@test $$(grep -l '^ivcc_ma = [-+0-9.]' build/signoff/power_corners/spec/power/*/run.log | wc -l) -eq 12 || \
	  { echo "power-corners: not every one of the 12 points gave ivcc_ma"; exit 1; }

# Design review R26: the wake-up's time constants, each resistor and capacitor of the leaf
# cells doubled in turn and each MOS device's width halved (the command bench wake_sens,
# hogdband/wakesens.py), on the schematic
# at tt, 2.5 V, 27 C (it needs the schematic's instance names); the table in
# build/wake_sens.md.
.PHONY: wake-sens
wake-sens: venv
	signoff sim $(CONFIG) wake_sens --schematic $(TYP) --out build/signoff/wake_sens > build/wake_sens.log 2>&1 \
	  || { cat build/wake_sens.log; exit 1; }
	cp build/signoff/wake_sens/spec/wake_sens/*/wake_sens.md build/wake_sens.md
	@cat build/wake_sens.md

# Layout (architecture, Layout): layout/draw.py draws the leaf cells from the kit's PCells
# into build/gds/CELL.gds (and build/gds/links.json); layout/lef.py then writes each one's
# LEF abstract, build/lef/CELL.lef (CLASS BLOCK, a PIN per port of cells/CELL.spice on its
# labelled metal, OBS over the rest), judged by the lef check of $(CORE). Both are build
# output, never committed. layout-png renders the small PNGs in docs/ that are committed.
# All need KLayout's Python ($PYTHON_EXE).
PYTHON_EXE ?= /opt/eda/bin/python3
DRAWN      := lna_bias lna_cbdiv lna_input lna_gain
.PHONY: layout layout-png
layout:
	$(PYTHON_EXE) layout/draw.py build/gds
	$(PYTHON_EXE) layout/lef.py build/gds cells build/lef $(DRAWN)

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/gds docs $(DRAWN)

# The extracted leaf cells (build/extracted/CELL.spice, capacitance only), for the tests
# of the cuts; signoff extracts again in its own runs.
.PHONY: extract
extract: layout
	signoff extract $(CORE) lna_input lna_gain lna_bias lna_cbdiv

# The put-back inductances of the cuts (design review R16, R22): cells/cuts.spice from the
# link geometry that layout/draw.py exports (build/gds/links.json), by hogdband/inductance.py.
.PHONY: inductances
inductances: venv layout
	$(VENV)/bin/python -m hogdband.inductance build/gds/links.json --spice cells/cuts.spice

# The datasheet's no-feedback figures (design review R14): the whole amplifier (part 0)
# and the gain stage alone (part 1), the gain stages' strips out (strip 0) and in
# (strip 1), at tt, 2.5 V, 27 C, extracted.
.PHONY: nofb
nofb: venv
	signoff sim $(CONFIG) nofb -j 4 $(TYP) --at part=0,1 --at strip=0,1 --out build/signoff/nofb

# The gain's wake-up (a design run, recorded in docs/review.md): a 140 GHz tone at -40 dBm
# through the whole amplifier while en and iref rise together from standby
# (benches/wake_tone.sp, hogdband/waketone.py), at tt, 2.5 V, 27 C, extracted; about 22 min
# on one thread (the enable logic's hv MOS, docs/failures.md 45). The envelope is in the run
# folder (wake_tone_envelope.csv). No row uses
# the bench, so the target judges the log: it fails where gain_settle_ns was not printed
# (a run that could not be read, was too short or never settled prints no figure).
.PHONY: wake-tone
wake-tone: venv
	@mkdir -p build
	-signoff sim $(CONFIG) wake_tone $(TYP) --out build/signoff/wake_tone > build/wake_tone.log 2>&1
	@cat build/wake_tone.log; grep -Eq '(^|[ ,:])gain_settle_ns=[-+0-9.]' build/wake_tone.log || \
	  { echo "wake-tone: gain_settle_ns was not printed"; exit 1; }

# Views for the user, in build/views/ (not committed): the delivered netlist (design review
# R24), hogdband.spice, the stage levels with the extracted leaf cells of `make extract`
# (hogdband/views.py; the xschem symbol xschem/hogdband.sym includes it); and the
# four-port Touchstone of the extracted amplifier at tt (2.5 V, 27 C), slow (2.375 V,
# 85 C) and fast (2.625 V, -20 C); and the noise two-port view at the same corners
# (noise-view, below). signoff sim exits 1 where a row is missed (some are, on
# signoff/pending); the target fails where the netlist could not be written or a corner
# gave no Touchstone.
.PHONY: views
views: venv extract noise-view
	@mkdir -p build/views
	$(VENV)/bin/python -m hogdband.views netlist --out build/views/hogdband.spice
	for c in "tt $(TYP)" "slow $(SLOWHOT)" "fast $(FASTCOLD)"; do set -- $$c; n=$$1; shift; \
	  rm -rf build/signoff/views.$$n; \
	  signoff sim $(CONFIG) sparam "$$@" --out build/signoff/views.$$n > build/views.$$n.log 2>&1; \
	  cp build/signoff/views.$$n/spec/sparam/*/hogdband.s4p build/views/hogdband_$$n.s4p || exit 1; done
	@ls -l build/views

# The noise two-port view (design review R25): the command bench noise_view
# (hogdband/noiseview.py) at tt (2.5 V, 27 C), slow (2.375 V, 85 C) and fast (2.625 V,
# -20 C), extracted, one run folder; each corner's differential two-port with its noise
# parameters, checked and copied by hogdband.noiseview --from to
# build/views/hogdband_noise_CORNER.s2p and .json. No row uses the bench, so signoff sim
# exits 0; the target fails where a corner gave no view.
.PHONY: noise-view
noise-view: venv layout
	@mkdir -p build/views
	rm -rf build/signoff/noise_view
	signoff sim $(CONFIG) noise_view --corner tt,slow,fast -j 1 \
	  --out build/signoff/noise_view > build/noise_view.log 2>&1 || { cat build/noise_view.log; exit 1; }
	@cat build/noise_view.log
	for c in tt slow fast; do rm -f build/views/hogdband_noise_$$c.s2p build/views/hogdband_noise_$$c.json; \
	  $(VENV)/bin/python -m hogdband.noiseview --from build/signoff/noise_view --corner $$c --out build/views || exit 1; done

# The datasheet (docs/datasheet.md and docs/datasheet_*.png) and the README's results
# table, from the last whole sign-off run (`make signoff`, which it does not rerun) and
# the design runs it names.
.PHONY: datasheet
datasheet: venv nofb power-corners iref-sens iref-steps noise-view supply-sweep model-check wake-sens wake-tone standby-ramp
	$(VENV)/bin/python -m hogdband.datasheet --out docs

# The model's OP1dB against the whole amplifier's own transient (design run, recorded in
# docs/review.md), at tt (2.5 V, 27 C), slow (2.375 V, 85 C) and fast (2.625 V, -20 C).
.PHONY: model-check
model-check: venv
	signoff sim $(CONFIG) model_check --corner tt,slow,fast -j 2 --out build/signoff/model_check

# docs/runs.md: the tables of the drawn core's design runs (put-back inductances, collector
# node capacitance, core k against the loop, every put-back inductance 50% up, core MAG), written by
# hogdband/runs.py from the runs' own files. It reruns none of them: run `make layout
# extract core-k returns-up core-mag` first (it fails on any that is missing).
.PHONY: runs-doc
runs-doc: venv
	$(VENV)/bin/python -m hogdband.runs --out docs/runs.md
