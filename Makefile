# rawbit-keeper: 16 x 16 SRAM macro on SKY130

# The kit and the Python that has the klayout module come from the environment
need = $(or $($(1)),$(error $(1) is not set: $(2)))
XSCHEMRC = $(call need,PDK_ROOT,the folder that holds sky130A)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
# A whole-macro run takes 4.6 GB, so five at once would not fit in 24 GB.
JOBS ?= 4
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
TB_LIB := build/tb/rk_bench.so
TB_SOURCES := $(wildcard benches/tb/*.sv benches/tb/*.v) rtl/rk_ctrl.sv

.PHONY: all netlists tb macro unit test signoff ic plots datasheet clean layout layout-plot runcost

# MAIN JOB
all: macro

macro: netlists tb layout
	signoff sim signoff/rawbit.toml macro_fast macro_low --corner tt

# BUILD
netlists: $(NETLISTS)

# xschem needs a folder in HOME, and parallel runs need the in-memory undo.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

tb: $(TB_LIB)

$(TB_LIB): $(TB_SOURCES) benches/tb/build.sh
	bash benches/tb/build.sh build/tb

ic:
	$(PYTHON) benches/gen_ic.py
	$(PYTHON) benches/gen_unresolved.py

# LAYOUT
MAGICRC = $(call need,PDK_ROOT,the folder that holds sky130A)/sky130A/libs.tech/magic/sky130A.magicrc
SLICE_LEAVES := rk_cell rk_pre rk_wdrv rk_sense rk_lvlup

layout: build/layout/rk_slice.gds build/layout/rk_slice_schematic.spice

build/layout/rk_slice.gds: layout/rk_slice.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rk_slice.tcl > build/layout/magic.log 2>&1 \
		|| { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

# The slice's schematic for LVS: its leaves' netlists, then the slice itself.
build/layout/rk_slice_schematic.spice: spice/rk_slice.spice $(addprefix build/xschem/,$(addsuffix .spice,$(SLICE_LEAVES)))
	@mkdir -p build/layout
	cat $(filter build/xschem/%,$^) spice/rk_slice.spice > $@

layout-plot: build/layout/rk_slice.gds
	$(call need,PYTHON_EXE,a Python with the klayout module) layout/plot.py build/layout/rk_slice.gds doc/slice_layout.png

# CONTROLLER
# The self-checking bench and reset test in Icarus; the stock ORFS flow on two cores
.PHONY: ctrl flow
ctrl:
	sh benches/tb/ctrl.sh build/ctrl

flow:
	bash flow/run.sh build/flow

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

# The main configuration takes the four whole-array slots; the others are small and run
# beside it on two cores. The open list is printed whatever the verdict, and the verdict
# is kept.
MAIN_CONFIG := signoff/rawbit.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

signoff: netlists tb layout
	@mkdir -p build; status=0; pids=""; \
	for config in $(SIDE_CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config -j 2 > build/signoff-$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	signoff run $(MAIN_CONFIG) -j $(JOBS) || status=1; \
	for entry in $$pids; do \
		wait $${entry%%:*} || status=1; cat build/signoff-$${entry##*:}.log; done; \
	echo "open rows (signoff/pending):"; cat signoff/pending; exit $$status

# CPU time and peak memory per bench and fault, from the last signoff runs' ngspice logs
runcost:
	$(PYTHON) -m rawbit.runcost $(addprefix build/signoff/,$(basename $(notdir $(CONFIGS))))

test: netlists tb layout unit signoff

clean:
	rm -rf build

# DATASHEET
# make plots first: the datasheet takes its transients from build/waves.
# make datasheet RUN=FOLDER RUN_NAME="what ran, commit, date" [MODEL=FOLDER MODEL_NAME="..."]
RUN ?= build/signoff
WAVES ?= build/waves

plots: netlists layout
	signoff sim signoff/rawbit.toml waves --corner tt --out build/waves
	echo "the waves bench at tt, commit $$(git describe --always --dirty), $$(date +%F)" > build/waves/run_name.txt
	$(PYTHON) doc/datasheet.py transients build/waves

datasheet:
	$(PYTHON) doc/datasheet.py datasheet --run "$(RUN)" --run-name "$(RUN_NAME)" --waves "$(WAVES)" \
		$(if $(MODEL),--model "$(MODEL)" --model-name "$(MODEL_NAME)")

# CROSSINGS AND MODE CHANGE (outside CI, recorded in doc/crossings.md)
# Each block's shortest bench at the crossings of the specification's ranges, one signoff
# run per crossing; the cell benches keep their rows' 30 samples, the column benches run
# without mismatch.
.PHONY: crossings crossing-runs mode-change
CROSS_JOBS ?= 4
CROSS_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
CROSS_TEMPS := 0 70
CROSS_VDDL := 1.62 1.98
# $(call cross_supplies,BENCH,VDDM VALUES,VDDM PARAMETER)
cross_supplies = $(foreach c,$(CROSS_CORNERS),$(foreach t,$(CROSS_TEMPS),$(foreach v,$(CROSS_VDDL),\
	$(foreach m,$(2),$(1)+$(c)+temp_$(t)+vdd_$(v)+$(3)_$(m)))))
CROSS_RUNS := $(call cross_supplies,column_low,0.95 1.05,vddm_lo) \
	$(call cross_supplies,column_fast,1.62 1.98,vddm_hi) \
	$(foreach b,wm snm,$(foreach c,$(CROSS_CORNERS),$(foreach t,$(CROSS_TEMPS),$(b)+$(c)+temp_$(t)))) \
	$(call cross_supplies,lvlup_hold,0.95 1.05 1.62 1.98,vddm_lo)

# The commit and date of the tree that ran go into tree.txt, and so into the document.
TREE_RECORD = commit=$$(git describe --always --dirty) && printf 'commit %s\ndate %s\n' "$$commit" "$$(date +%F)"

crossings: netlists layout
	rm -rf build/crossings
	@mkdir -p build/crossings
	$(TREE_RECORD) > build/crossings/tree.txt
	$(MAKE) -j $(CROSS_JOBS) crossing-runs
	$(PYTHON) benches/crossings.py build/crossings build/mode_change doc/crossings.md

crossing-runs: $(addprefix build/crossings/,$(addsuffix .status,$(CROSS_RUNS)))

# The name holds BENCH+CORNER+NAME_VALUE...; a missed row is recorded, not fatal, and
# crossings.py fails on a run that left no table.
build/crossings/%.status:
	@mkdir -p build/crossings
	@set -- $$(echo '$*' | tr '+' ' '); bench=$$1; corner=$$2; shift 2; at=""; \
	for setting in "$$@"; do at="$$at --at $${setting%_*}=$${setting##*_}"; done; \
	config=signoff/rawbit.toml; samples=""; \
	case $$bench in column_*) config=signoff/slice.toml; samples="--samples 0";; esac; \
	echo "signoff sim $$config $$bench --corner $$corner$$at $$samples"; \
	signoff sim $$config $$bench --corner $$corner $$at $$samples -j 1 \
		--out build/crossings/$* > build/crossings/$*.log 2>&1; echo $$? > $@

# The whole macro through a mode change at tt; doc/crossings.md is written again from
# both targets' runs, so make crossings must have run first.
mode-change: netlists tb layout
	$(TREE_RECORD) > build/mode_change.tree
	signoff sim signoff/rawbit.toml mode_change --corner tt -j 1 --out build/mode_change \
		> build/mode_change.log 2>&1; echo $$? > build/mode_change.status
	mkdir -p build/mode_change && mv build/mode_change.tree build/mode_change/tree.txt
	$(PYTHON) benches/crossings.py build/crossings build/mode_change doc/crossings.md

# TAILS (outside CI, recorded in doc/tails.md and doc/tails-fill.md)
# The long sweeps of the read, write and hold failure tails, one signoff run per bench and
# corner, TAIL_JOBS at a time (1.1 to 1.3 GB each; the default is 2, and the sweep recorded
# in doc/tails.md ran with TAIL_JOBS=5); a run that fails is recorded with its exit status,
# not fatal, and benches/tails.py fails on a run that left no figure. `make tails-fill`
# runs the low mode's tails that the first sweep left out (read at ff_hot and fs_hot,
# write and hold at fs at 0 C), so that every corner of the low mode has all four.
.PHONY: tails tails-fill tail-runs
TAIL_JOBS ?= 2
TAIL_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
TAIL_RUNS := $(foreach c,tt ss_cold sf_cold fs_hot+temp_0,read_tail_low_full+$(c)) \
	$(foreach c,ss_cold fs_hot+temp_0,read_tail_fast_full+$(c)) \
	$(foreach b,write_tail_full hold_tail_full,$(foreach c,$(TAIL_CORNERS),$(b)+$(c)+vddm_lo_0.95))
TAIL_FILL_RUNS := $(foreach c,ff_hot fs_hot,read_tail_low_full+$(c)) \
	$(foreach b,write_tail_full hold_tail_full,$(b)+fs_hot+temp_0+vddm_lo_0.95)
# The sweep's folder, and the runs that tail-runs makes in it
TAIL_DIR := build/tails
TAIL_SET = $(TAIL_RUNS)

tails: netlists layout
	rm -rf build/tails
	@mkdir -p build/tails
	$(TREE_RECORD) > build/tails/tree.txt
	$(MAKE) -j $(TAIL_JOBS) tail-runs
	$(PYTHON) benches/tails.py build/tails doc/tails.md $(TAIL_RUNS)

tails-fill: netlists layout
	rm -rf build/tails-fill
	@mkdir -p build/tails-fill
	$(TREE_RECORD) > build/tails-fill/tree.txt
	$(MAKE) -j $(TAIL_JOBS) tail-runs TAIL_DIR=build/tails-fill 'TAIL_SET=$(TAIL_FILL_RUNS)'
	$(PYTHON) benches/tails.py build/tails-fill doc/tails-fill.md $(TAIL_FILL_RUNS)

tail-runs: $(addprefix $(TAIL_DIR)/,$(addsuffix .status,$(TAIL_SET)))

# The name holds BENCH+CORNER+NAME_VALUE...
$(TAIL_DIR)/%.status:
	@mkdir -p $(TAIL_DIR)
	@set -- $$(echo '$*' | tr '+' ' '); bench=$$1; corner=$$2; shift 2; at=""; \
	for setting in "$$@"; do at="$$at --at $${setting%_*}=$${setting##*_}"; done; \
	config=signoff/slice.toml; case $$bench in read_*) config=signoff/rawbit.toml;; esac; \
	echo "signoff sim $$config $$bench --corner $$corner$$at"; \
	signoff sim $$config $$bench --corner $$corner $$at -j 1 \
		--out $(TAIL_DIR)/$* > $(TAIL_DIR)/$*.log 2>&1; echo $$? > $@

# YIELD (outside CI, recorded in doc/yield.md)
# The array's yield per mode, supply and corner from the committed records of the tails,
# doc/tails.md and doc/tails-fill.md (build/ is not committed); no supply that they lack.
.PHONY: yield
yield:
	$(PYTHON) -m rawbit.tailyield doc/tails.md doc/tails-fill.md doc/yield.md
