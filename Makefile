# GUASH build: netlists from xschem, the sequencer for d_cosim, tests and sign-off.
# `make` runs the main track-and-hold bench at tt; `make test` is what CI runs.
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCH      := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))
PYTHON   ?= python3

.PHONY: all netlists layout layout-png rtl test unit signoff sizing blocks coverage crossings selftest-mismatch clean flow \
        nyquist-crossings vcmi-range
all: netlists rtl
	signoff sim signoff/guash.toml tran --corner tt

netlists: $(NETLISTS)

# One schematic, one subcircuit; the port order is the order of the pins in the file.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# guash_core's netlist holds the amplifier and the CMFB subcircuits: it is rebuilt when they change.
build/xschem/guash_core.spice: xschem/guash_amp.sch xschem/guash_cmfb.sch

# The drawn core: Magic Tcl with the kit's device generators; writes build/layout/guash_core.mag (+ the
# generated device cells) and build/layout/guash_core.gds.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# Always redrawn (one second): a patched copy of the script must never meet an older GDS that looks newer.
layout:
	rm -rf build/layout
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/guash_core.tcl > build/magic_layout.log 2>&1 < /dev/null
	@test -s build/layout/guash_core.gds || { echo "no GDS from layout/guash_core.tcl; see build/magic_layout.log"; exit 1; }

# The layout's picture for the documents (committed): a plain layer view of the GDS.
PYTHON_EXE ?= python3
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/guash_core.gds doc/guash_core_layout.png

# The sequencer, compiled for ngspice's d_cosim through Icarus (ivlng).
rtl: build/rtl/guash_seq.vvp
build/rtl/guash_seq.vvp: rtl/guash_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# The project's own tests: the measurement code and the sequencer's reset test.
unit: rtl
	$(PYTHON) -m pytest -q tests
	bash tests/test_seq_reset.sh

# Sign-off: every configuration in signoff/, whole. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means
# that every failing item is on signoff/pending.
signoff: netlists rtl layout
	@set -e; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; done

# What CI runs.
test: unit signoff

# Sizing benches (gm/Id over L, switch on-resistance) at the slow and fast corners; see doc/sizing.md.
sizing: netlists
	signoff sim signoff/guash.toml gmid switch --corner ss_cold,ff_hot,ss_hot -j 3 --out build/sizing

# Block benches (clock generator, latch, sequencer smoke bench) at the five corners; no row uses them, so
# `signoff run` does not run them.
blocks: netlists rtl
	signoff sim signoff/guash.toml clkgen latch seq --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 4 --out build/blocks

# Crossings (outside CI; results recorded in doc/): the whole-circuit benches at the crossings of
# benches/crossings.toml (sf, fs at both ends; ff at low supply and hot; passives against the MOS corner).
CROSSINGS := sf_cold_lv,fs_cold_lv,sf_hot_hv,fs_hot_hv,ff_hot_lv,ss_cold_rclow,ff_hot_rchigh
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
crossings: netlists rtl layout
	signoff sim benches/crossings.toml tran ac startup --corner $(CROSSINGS) -j 4 --out build/crossings
# The self-test's false FAILs over ten mismatch samples at every corner and crossing (doc/sizing.md).
selftest-mismatch: netlists rtl layout
	signoff sim signoff/guash.toml selftest --corner $(CORNERS) --samples 10 -j 4 --out build/selftest_mc
	signoff sim benches/crossings.toml selftest --corner $(CROSSINGS) --samples 10 -j 4 --out build/selftest_mc_x

# Self-test coverage (outside CI): PASS on the good circuit, FAIL on each broken copy in tests/faults/selftest_*.
coverage:
	bash scripts/selftest_coverage.sh --corners tt,ss_cold,ff_hot --jobs 4

clean:
	rm -rf build

# The sequencer's logic bench, also the `logic` command bench of signoff/guash.toml: its self-checking bench
# around the model and its Icarus reset test (scripts/logic_bench.sh); prints failures and reset_unknowns.
.PHONY: logic
logic:
	bash scripts/logic_bench.sh

# The sequencer through the kit's stock OpenROAD flow (sky130hd, slow and fast corners, 5 % derate); the flow
# works in build/flow_run/orfs and the figures come last (also the command bench `flow` of signoff/guash.toml).
flow:
	bash flow/run.sh

# Leaving the self-test (design review L4; outside CI, results in doc/design_review.rst): TEST dropped at six
# points of one period (one run each), the next three held outputs against the same inputs held before TEST.
.PHONY: test-exit
test-exit: netlists rtl layout
	signoff sim signoff/guash.toml test_exit --corner tt,ss_cold,ff_hot -j 4 --out build/test_exit \
	  --at tdrop=370n,373.333n,376.667n,380n,383.333n,386.667n

# The datasheet's plots (doc/*.png, committed) drawn from a run's records by scripts/guash_plots.py: PLOT_RUN is
# the run's spec folder (tran and ac at the five corners, values.csv), PLOT_MODEL_RUN the spec folder that holds
# model/ss_cold (the model bench's held samples near Nyquist). Each PNG's footer names PLOT_NOTE and what its
# figures come from. Nothing is simulated here: run the benches first (`signoff run signoff/guash.toml`, or
# `signoff sim signoff/guash.toml tran ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/X` and then
# `make plots PLOT_RUN=build/X/spec`).
PLOT_RUN ?= build/signoff/guash/spec
PLOT_MODEL_RUN ?= $(PLOT_RUN)
PLOT_NOTE ?= $(PLOT_RUN)
# PLOT_FLAGS=--partial draws the corners that have a valid record and names the others in the plot (the default
# fails on any missing corner).
PLOT_FLAGS ?=
# PLOT_OUT: where the PNGs go (doc, the datasheet's; a scratch folder to look at a run without touching them).
PLOT_OUT ?= doc
.PHONY: plots
plots:
	$(PYTHON) scripts/guash_plots.py $(PLOT_RUN) --model-dir $(PLOT_MODEL_RUN) --out $(PLOT_OUT) --run "$(PLOT_NOTE)" $(PLOT_FLAGS)

# SFDR on transistors near Nyquist (outside CI; results in doc/notes_model.md): the whole circuit with the
# extracted core, 32 held samples of a full-scale sine at 23.4375 MHz, at the slow, cold corner and at typical.
.PHONY: nyquist
nyquist: netlists rtl layout
	signoff sim signoff/guash.toml nyquist --corner ss_cold,tt -j 2 --out build/nyquist

# SFDR near Nyquist at the crossings (review repair 3; outside CI; results in doc/sizing.md and doc/notes_track.md):
# the nyquist bench at the skewed and low-supply, hot crossings of benches/crossings.toml and at the slow, cold, the
# typical and the fast, hot corners, extracted core; scripts/guash_sweeps.py prints each corner's SFDR, its
# harmonics and the lowest. CONFIG and CROSS_CONFIG name the configurations (until guash_subadc is in the tree, a
# development copy of each with a stand-in for it: `make nyquist-crossings CONFIG=build/dev.toml
# CROSS_CONFIG=build/dev.toml`, doc/sizing.md).
CONFIG ?= signoff/guash.toml
CROSS_CONFIG ?= benches/crossings.toml
NYQ_CROSSINGS := sf_cold_lv,fs_cold_lv,sf_hot_hv,fs_hot_hv,ff_hot_lv
nyquist-crossings: netlists rtl layout
	signoff sim $(CROSS_CONFIG) nyquist --corner $(NYQ_CROSSINGS) -j 2 --out build/nyquist_x
	signoff sim $(CONFIG) nyquist --corner ss_cold,tt,ff_hot -j 2 --out build/nyquist_c
	$(PYTHON) scripts/guash_sweeps.py nyquist build/nyquist_x/spec build/nyquist_c/spec

# The VCMI range (review repair 2; outside CI; results in doc/sizing.md and the datasheet's VCMI row): the
# track-and-hold's whole-circuit benches (MODE low) at the slow, cold and fast, hot corners with the bench
# divider's fraction fvcmi at the ends of 0.44-0.50 VDD and at the datasheet's 0.47, extracted core;
# scripts/guash_sweeps.py judges every row of signoff/ that these benches print at each fraction and prints the
# widest run of fractions about 0.47 where all hold. VCMI_FRACS=0.44,0.45,0.46,0.47,0.48,0.49,0.50 for the finer
# step. --samples 0: the nominal runs only (the selftest_mismatch row would add ten samples at each).
VCMI_FRACS ?= 0.44,0.47,0.50
vcmi-range: netlists rtl layout
	signoff sim $(CONFIG) tran ac startup selftest --corner ss_cold,ff_hot --at fvcmi=$(VCMI_FRACS) --samples 0 \
	  -j 2 --out build/vcmi_range
	$(PYTHON) scripts/guash_sweeps.py range build/vcmi_range/spec fvcmi 0.47

# The clock pairs' skew against the sampling instant (outside CI; results in doc/notes_track.md): the nyquist
# bench at the slow, cold corner with bench-only loads that widen the P1E/P1EB and P1/P1B skews, against none.
.PHONY: nyquist-skew
nyquist-skew: netlists rtl layout
	signoff sim signoff/guash.toml nyquist_skew --corner ss_cold --at cske=0,300f -j 2 --out build/nyquist_skew_e
	signoff sim signoff/guash.toml nyquist_skew --corner ss_cold --at cskp=300f --out build/nyquist_skew_p

# The three targets below run on the extracted core; REVIEW_FLAGS=--schematic runs the core's schematic (the
# figures in doc/ name which). Their runs go under REVIEW_OUT.
REVIEW_FLAGS ?=
REVIEW_OUT ?= build
comma := ,

# The core's inner loop in the non-overlap gap (design review, repair 1; also the row inner_loop_gain, in both
# modes): the five corners and the slow-fast crossing at 1.62 V, -40 C, outside CI (results in doc/sizing.md).
.PHONY: inner-loop
inner-loop: netlists rtl layout
	signoff sim signoff/guash.toml inner_loop --corner $(CORNERS) --at mode=0,1 -j 2 --out $(REVIEW_OUT)/inner_loop $(REVIEW_FLAGS)
	signoff sim benches/crossings.toml inner_loop --corner sf_cold_lv --at mode=0,1 -j 2 --out $(REVIEW_OUT)/inner_loop_x \
	  $(REVIEW_FLAGS)

# Leaving the self-test in its kick cycle (design review, repair 5; outside CI, results in doc/datasheet.md):
# TEST falls at the end of the kick cycle; the cycles until the held gain and common mode are back.
.PHONY: kick-exit
kick-exit: netlists rtl layout
	signoff sim signoff/guash.toml kick_exit --corner $(CORNERS) -j 2 --out $(REVIEW_OUT)/kick_exit $(REVIEW_FLAGS)

# The input's common mode (design review, repair 4; outside CI, results in doc/datasheet.md): the input's CM
# swept about VCMI at the slow, typical and fast corners; the transfer and the range from the sweep's runs.
INCM_CORNERS := ss_cold,tt,ff_hot
.PHONY: input-cm
input-cm: netlists rtl layout
	signoff sim signoff/guash.toml input_cm --corner $(INCM_CORNERS) -j 2 --out $(REVIEW_OUT)/input_cm \
	  --at dcm=-150m,-75m,0,75m,150m $(REVIEW_FLAGS)
	$(PYTHON) scripts/guash_review.py input_cm_sweep $(REVIEW_OUT)/input_cm/spec $(subst $(comma), ,$(INCM_CORNERS))

# The sub-ADC's decisions near Nyquist (design review M2; outside CI, results in doc/notes_subadc.md): the whole
# circuit with the extracted core in the residue mode, 32 held samples of a full-scale sine at 23.4375 MHz, each
# decision against the held input rebuilt from its residue (scripts/subadc_dyn.py), at ss_cold and ff_hot.
.PHONY: subadc-dyn
subadc-dyn: netlists rtl layout
	signoff sim signoff/guash.toml subadc_dyn --corner ss_cold,ff_hot --samples 0 -j 2 --out build/subadc_dyn

# The residue mode's own loops and start-up (MODE high), the rows of benches/mdac_loops.toml: ac and startup at
# the five corners, outside CI for time; results in doc/notes_mdac.md.
.PHONY: mdac-loops
mdac-loops: netlists rtl layout
	signoff sim benches/mdac_loops.toml ac startup --corner $(CORNERS) --at mode=1 -j 4 --out build/mdac_loops
