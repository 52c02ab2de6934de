# rawbit-keeper: 16 x 16 SRAM macro on SKY130

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
# A whole-macro run takes 4.6 GB, so five at once would not fit in 24 GB.
JOBS ?= 4
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
TB_LIB := build/tb/rk_bench.so
TB_SOURCES := $(wildcard benches/tb/*.sv benches/tb/*.v) rtl/rk_ctrl.sv

.PHONY: all netlists tb macro unit test signoff ic plots clean

# MAIN JOB
all: macro

macro: netlists tb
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

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

# The open list is printed whatever the verdict, and the verdict is kept.
signoff: netlists tb
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config -j $(JOBS) || status=1; done; \
	echo "open rows (signoff/pending):"; cat signoff/pending; exit $$status

test: netlists tb unit signoff

clean:
	rm -rf build

# DATASHEET TRANSIENTS
plots: netlists
	signoff sim signoff/rawbit.toml waves --corner tt --out build/waves
	$(PYTHON) doc/plots.py build/waves/spec/waves/tt
