# Zoset: the main job (make run) and the tests (make check)

CELLS      := zs_inv_1,zs_inv_2,zs_inv_4,zs_inv_8,zs_nand2_1,zs_nand2_2,zs_nand2_4,zs_nand2_8,zs_nor2_1,zs_nor2_2,zs_nor2_4,zs_nor2_8,zs_nand3_1,zs_nand3_2,zs_nand3_4,zs_nand3_8
# The cells with an SEU table
SEU_CELLS  := zs_inv_1,zs_inv_2,zs_inv_4,zs_inv_8,zs_nand2_1,zs_nand2_2,zs_nand2_4,zs_nand2_8,zs_nor2_1,zs_nor2_2,zs_nor2_4,zs_nor2_8,zs_nand3_1,zs_nand3_2,zs_nand3_4,zs_nand3_8
# The cells of the seu_playback bench in signoff/zoset.toml, whose tables make check builds, and
# of the calibration: a cell of every kind and the largest NAND3
BENCH_CELLS := zs_inv_1,zs_nand2_1,zs_nor2_1,zs_nand3_1,zs_nand3_8
TABLE_CELLS := $(BENCH_CELLS)
# The kit reference: the kit's own counterparts, characterised from the kit's netlists through
# their descriptions (signoff/kitref.toml)
KIT_CELLS  := sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__inv_2,sky130_fd_sc_hd__inv_4,sky130_fd_sc_hd__inv_8,sky130_fd_sc_hd__nand2_1,sky130_fd_sc_hd__nand2_2,sky130_fd_sc_hd__nand2_4,sky130_fd_sc_hd__nand2_8,sky130_fd_sc_hd__nor2_1,sky130_fd_sc_hd__nor2_2,sky130_fd_sc_hd__nor2_4,sky130_fd_sc_hd__nor2_8,sky130_fd_sc_hd__nand3_1,sky130_fd_sc_hd__nand3_2,sky130_fd_sc_hd__nand3_4
# The kit cells that CI rebuilds: every kind, with single and multi-finger stacks
KIT_SAMPLE := sky130_fd_sc_hd__inv_2,sky130_fd_sc_hd__nand2_1,sky130_fd_sc_hd__nor2_2,sky130_fd_sc_hd__nand3_1
KIT_LIB    := zoset_kit_tt_025C_1v80.lib
KIT_SAMPLE_LIB := zoset_kit_sample_tt_025C_1v80.lib
CORNER     := tt
TEMP       := 25C
BUILD      := build
BIN        := $(BUILD)/cmake/zoset
JOBS       ?= $(shell nproc)
ZOSET      := $(BIN) --workers $(JOBS)
CELL       := zs_inv_1
SEED       := 1
COUNT      := 3000

.PHONY: all build unit characterise tables sample run views kitref kitref-sample kitref-views playback-full kit-seu \
        fault-build focused probe calibrate flow check pending clean

all: build

# Both builds compile through ccache with its cache in the build folder, so the fault build
# below reuses the objects of this one
CCACHE := CCACHE_DIR=$(abspath $(BUILD)/ccache) CCACHE_BASEDIR=$(CURDIR) CCACHE_NOHASHDIR=1

build:
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache
	$(CCACHE) cmake --build $(BUILD)/cmake -j $(JOBS)

unit: build
	cd $(BUILD)/cmake && ctest --output-on-failure -j $(JOBS)

characterise: build
	$(ZOSET) characterise --corner $(CORNER) --cells $(TABLE_CELLS) --temps $(TEMP)

tables: characterise
	$(ZOSET) table --corner $(CORNER) --temp $(TEMP) --cells $(TABLE_CELLS) --out-dir $(BUILD)/seu

# The sample views: the Liberty and the sample SEU table, rebuilt beside the committed ones
sample: tables
	$(ZOSET) liberty --corner $(CORNER) --temp $(TEMP) --cells $(CELLS) --out $(BUILD)/lib/zoset_tt_025C_1v80.lib
	$(ZOSET) table --corner $(CORNER) --temp $(TEMP) --cells zs_inv_1 --grid sample --out-dir $(BUILD)/seu_sample

# The kit reference library and its sample, each rebuilt beside the committed one, and both committed
# ones renewed. The whole library takes 27 minutes on two workers, so CI rebuilds the sample.
kitref: build
	$(ZOSET) liberty --corner $(CORNER) --temp $(TEMP) --cells $(KIT_CELLS) --descriptions cells/kit/cells.json \
	  --out $(BUILD)/lib/kitref/$(KIT_LIB)

kitref-sample: build
	$(ZOSET) liberty --corner $(CORNER) --temp $(TEMP) --cells $(KIT_SAMPLE) --descriptions cells/kit/cells.json \
	  --out $(BUILD)/lib/kitref/$(KIT_SAMPLE_LIB)

kitref-views: kitref kitref-sample
	mkdir -p lib/kitref
	cp $(BUILD)/lib/kitref/$(KIT_LIB) lib/kitref/$(KIT_LIB)
	cp $(BUILD)/lib/kitref/$(KIT_SAMPLE_LIB) lib/kitref/$(KIT_SAMPLE_LIB)

# Main job: device tables and every SEU table, the committed views renewed from the sample,
# then every table played back
run: TABLE_CELLS = $(SEU_CELLS)
run: views playback-full

views: sample
	cp $(BUILD)/lib/zoset_tt_025C_1v80.lib lib/zoset_tt_025C_1v80.lib
	$(ZOSET) verilog --liberty lib/zoset_tt_025C_1v80.lib --cells $(CELLS)
	mkdir -p lib/seu/tt_025C
	cp $(BUILD)/seu_sample/tt_025C/zs_inv_1.seu.csv lib/seu/tt_025C/zs_inv_1.seu.csv

# Every table played back under signoff's header and netlists, as the seu_playback bench runs, with
# its short report renewed in doc/playback_full.md even when the playback fails. The report names
# the commit it ran at, so make run, make playback-full and make kit-seu refuse to start on a tree
# with changes to tracked files or with untracked files outside the ignored folders. The tree is
# checked while the Makefile is read, so the refusal comes before any prerequisite runs.
RESULTS_GOALS := $(filter run playback-full kit-seu,$(MAKECMDGOALS))
ifneq ($(RESULTS_GOALS),)
TREE_CHANGES := $(shell git status --porcelain --untracked-files=all 2>&1)
ifneq ($(.SHELLSTATUS),0)
$(error $(RESULTS_GOALS) refused, because git status failed: $(TREE_CHANGES))
endif
ifneq ($(TREE_CHANGES),)
$(error $(RESULTS_GOALS) refused, because a results run must name a commit with no changes, and git status shows: $(TREE_CHANGES))
endif
endif
FULL_RUN := $(BUILD)/signoff/playback_full.sim.seu_playback_full/spec/seu_playback_full/tt
playback-full: TABLE_CELLS = $(SEU_CELLS)
playback-full: tables
	rm -f $(FULL_RUN)/summary.md
	commit=$$(git rev-parse --short HEAD); changed=$$(git diff --name-only HEAD -- | paste -sd ' '); \
	  test -z "$$changed" || commit="$$commit with changes not committed in $$changed"; \
	  signoff sim signoff/playback_full.toml seu_playback_full -D workers=$(JOBS) \
	    -D made_by="make playback-full JOBS=$(JOBS) at commit $$commit"; status=$$?; \
	  cp $(FULL_RUN)/summary.md doc/playback_full.md && exit $$status

# A score of the kit's NAND2 from the kit's own netlist, beside zs_nand2_1 in the same playback with
# CI's bench and seed, outside signoff (doc/kit_seu.md). Its summary is renewed in
# doc/kit_seu_playback.md. It is a score and not a gate, so a playback that misses its figures or
# counts (exit 1) still passes, while one that can't run fails.
KIT_CELL         := sky130_fd_sc_hd__nand2_1
KIT_OWN_CELL     := zs_nand2_1
KIT_DESCRIPTIONS := cells/cells.json,cells/kit/cells.json
KIT_RUN          := $(BUILD)/kit_seu
kit-seu: build
	$(ZOSET) characterise --corner $(CORNER) --temps $(TEMP) --cells zs_inv_1,$(KIT_OWN_CELL),$(KIT_CELL) \
	  --descriptions $(KIT_DESCRIPTIONS)
	$(ZOSET) table --corner $(CORNER) --temp $(TEMP) --cells $(KIT_OWN_CELL),$(KIT_CELL) \
	  --descriptions $(KIT_DESCRIPTIONS) --out-dir $(BUILD)/seu
	rm -f $(KIT_RUN)/summary.md
	commit=$$(git rev-parse --short HEAD); \
	  $(ZOSET) playback --corner $(CORNER) --temp $(TEMP) --cells $(KIT_OWN_CELL),$(KIT_CELL) \
	    --descriptions $(KIT_DESCRIPTIONS) --seed 1 --out-dir $(KIT_RUN) \
	    --made-by "make kit-seu JOBS=$(JOBS) at commit $$commit"; status=$$?; \
	  echo "kit-seu: the playback ended with exit status $$status (1 is a score that misses, 2 a run that failed)"; \
	  test $$status -le 1 && cp $(KIT_RUN)/summary.md doc/kit_seu_playback.md

# Fault build: zoset compiled through the same cache, which signoff copies with the project. A
# copied CMake folder still names the old paths, so the folder is configured afresh. ccache keys
# on paths relative to the project, so in the copy only a patched file is compiled again.
fault-build:
	rm -rf $(BUILD)/fault
	cmake -S . -B $(BUILD)/fault -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache > /dev/null
	$(CCACHE) cmake --build $(BUILD)/fault --target zoset -j $(JOBS) > /dev/null

# Focused playback of zs_inv_1 against the committed sample table, on the fault build
focused: fault-build
	$(BUILD)/fault/zoset --workers $(JOBS) --build $(BUILD) playback --cells zs_inv_1 \
	  --focused tests/cases/focused_zs_inv_1.csv --reference lib/seu/tt_025C/zs_inv_1.seu.csv --out-dir $(BUILD)/focused

# Lookup against the model at random points of one cell's default table, a score and not a gate
probe: TABLE_CELLS = $(CELL)
probe: tables
	$(ZOSET) probe --table $(BUILD)/seu/tt_025C/$(CELL).seu.csv --count $(COUNT) --seed $(SEED)

# Stated figures: the playback on seeds that CI never uses, with more shapes per cell than CI's,
# outside signoff on the kit's models. Each seed runs in a build folder of its own with copies of
# the device tables and SEU tables, so under make -j the seeds run side by side. Writes
# doc/calibration.md and the figures in signoff/zoset.toml.
CALIBRATION_SEEDS := 101 102 103 104 105
CALIBRATION_SHAPES := --lookup-shapes 4 --estimate-shapes 4
CALIBRATION_JOBS := 2
calibrate-seed-%: tables
	rm -rf $(BUILD)/calibrate/build_$* $(BUILD)/calibrate/seed_$*
	mkdir -p $(BUILD)/calibrate/build_$*
	cp -r $(BUILD)/char $(BUILD)/seu $(BUILD)/calibrate/build_$*/
	$(BIN) --workers $(CALIBRATION_JOBS) --build $(BUILD)/calibrate/build_$* playback --cells $(BENCH_CELLS) \
	  --seed $* $(CALIBRATION_SHAPES) --kept '' --out-dir $(BUILD)/calibrate/seed_$*

calibrate: $(foreach seed,$(CALIBRATION_SEEDS),calibrate-seed-$(seed))
	$(ZOSET) calibrate --runs $(foreach seed,$(CALIBRATION_SEEDS),$(BUILD)/calibrate/seed_$(seed))

# The flow: each design mapped onto each Liberty by Yosys, timed by OpenSTA, and its paths checked
# against ngspice. A Liberty is given as LABEL:FILE, and the rebuilt one comes from make sample. The
# target builds nothing, so that under signoff's bench it prints only the flow's lines. Its ngspice runs
# and their cache use build/flow, because signoff runs this bench beside seu_playback, which holds the
# run folders of build.
# ABC under Yosys can hang when TMPDIR is not /tmp, so both tools run with TMPDIR=/tmp.
FLOW_LIBS    := committed:lib/zoset_tt_025C_1v80.lib rebuilt:$(BUILD)/lib/zoset_tt_025C_1v80.lib
FLOW_DESIGNS := adder_cmp decoder_drive
FLOW_PATHS   := 20
flow:
	@set -e; for entry in $(FLOW_LIBS); do \
	  label=$${entry%%:*}; lib=$${entry#*:}; \
	  for design in $(FLOW_DESIGNS); do \
	    dir=$(BUILD)/flow/$$label/$$design; sdc=tests/cases/flow/$$design.sdc; \
	    echo "flow: $$design on $$label ($$lib) in $$dir"; \
	    rm -rf $$dir; mkdir -p $$dir; \
	    TMPDIR=/tmp ZS_DESIGN=tests/cases/flow/$$design.v ZS_TOP=$$design ZS_LIBERTY=$$lib ZS_OUT=$$dir \
	      yosys -c flow/map.tcl > $$dir/yosys.log 2>&1 \
	      || { tail -n 20 $$dir/yosys.log; echo "flow: yosys failed, see $$dir/yosys.log" >&2; exit 1; }; \
	    TMPDIR=/tmp ZS_LIBERTY=$$lib ZS_NETLIST=$$dir/mapped.v ZS_TOP=$$design ZS_SDC=$$sdc ZS_OUT=$$dir \
	      ZS_PATHS=$(FLOW_PATHS) sta -no_init -no_splash -exit flow/sta.tcl > $$dir/sta.log 2>&1 \
	      || { tail -n 20 $$dir/sta.log; echo "flow: sta failed, see $$dir/sta.log" >&2; exit 1; }; \
	    $(BIN) --workers $(JOBS) --build $(BUILD)/flow paths --liberty $$lib --run-dir $$dir --top $$design --sdc $$sdc; \
	  done; \
	done

# Tests: unit tests, the sample afresh and the fault build's cache, then signoff on the committed views
check: unit sample fault-build
	signoff run signoff/zoset.toml; status=$$?; \
	  $(MAKE) --no-print-directory kitref-sample && signoff run signoff/kitref.toml || status=1; \
	  $(MAKE) --no-print-directory pending; pending=$$?; \
	  test $$status -eq 0 && test $$pending -eq 0

pending:
	@echo "signoff/pending:"; cat signoff/pending
	@if grep -E '^(zoset|kitref):(spec|arcs|reference)' signoff/pending; then \
	  echo "an accuracy row stands in signoff/pending"; exit 1; fi

clean:
	rm -rf $(BUILD)
