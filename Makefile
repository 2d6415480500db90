# erdwin-scan: build, lane, sign-off.
#   make          builds the C++ tools into build/bin and the link model around the Verilated logic
#   make tests    the project's own tests (measurement programs, model, registers, RTL lint)
#   make lane     runs the transistor lane at tt on the codes the logic trains on the model,
#                 prints its figures, draws build/plots/eye_tt.png
#   make doc-plots  redraws the README's plots in doc/ from one signoff run (RUN=its spec folder)
#   make blocks-table  the block rows per corner from one signoff run's ladder, offset, clock
#                 and scan logs (RUN=its spec folder) into doc/blocks_rows.md
#   make check    builds, then runs the project's sign-off: signoff run signoff/erdwin.toml
#   make flow     the logic through the kit's ORFS flow (flow/flow.sh) and each Liberty corner
#                 timed alone, into build/run/flow; prints the flow bench's figures
#   make channel  channel decks at tt (loss, pulse against FFT of S21, crosstalk), plot
#   make margins  the R4 margin decks at ff_cold and ss_hot, results into build/margins
#   make crossed  every block's own deck at the crossed corners (outside CI, about 3 CPU hours)
#   make model-seeds  the model bench's decks and training at ss_hot for seeds 1..20, two side
#                 by side, into build/model_seeds; results in doc/model_seeds.md (outside CI,
#                 ~3.3 CPU hours, 40 minutes); benches/model_seeds.py --train-only retrains
#                 the logic on the kept parameter folders
#   make blocks-seeds  the offset and clock benches over the twenty mismatch seeds at each
#                 corner of BLOCK_CORNERS (default ss_hot ss_cold), one run after another,
#                 into build/blocks_seeds; the table in doc/blocks_seeds.md (outside CI)
# Python packages (plots, register generation) are pinned in tools/requirements.txt and
# installed into build/venv by the first target that needs them.
CXX      ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra
BIN      := build/bin
TOOLS    := $(patsubst tools/%.cpp,$(BIN)/%,$(wildcard tools/*.cpp))
VENV     := build/venv
PY       := $(VENV)/bin/python

.PHONY: all setup tests lane flow doc-plots check channel margins crossed cells model-corners model-seeds blocks-seeds blocks-table clean
all: $(TOOLS) model

$(BIN)/%: tools/%.cpp $(wildcard tools/*.hpp)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

# pinned Python packages in a venv of the project's own
setup: $(VENV)/.installed
$(VENV)/.installed: tools/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r tools/requirements.txt
	touch $@

include rtl/rtl.mk
include model/model.mk
include tests/logic_bench/logic.mk

lane: all setup
	$(PY) benches/bench.py lane --corner tt
	@set -e; mkdir -p build/plots; lt=$$($(RUN_TITLE) build/run/lane/tt/run_info.txt); \
	$(PY) tools/plot_eye.py build/run/lane/tt/lane/eye_dump.dat build/plots/eye_tt.png --run "schematic, seed 1, $$lt"

# the README's plots from one signoff run of the lane and model benches at tt: RUN is that
# run's spec folder (build/signoff/erdwin/spec after `make check`, or a clean clone's after
# `bash .ci/run`); each title names the run's command and commit (its run_info.txt)
RUN ?= build/signoff/erdwin/spec
RUN_TITLE = awk -F' = ' '$$1 == "commit" {c = $$2} $$1 == "command" {m = $$2} END {if (c == "") exit 1; print m ", commit " c}'
doc-plots: setup
	@set -e; lt=$$($(RUN_TITLE) $(RUN)/lane/tt/run_info.txt); mt=$$($(RUN_TITLE) $(RUN)/model/tt/run_info.txt); \
	$(PY) tools/plot_eye.py $(RUN)/lane/tt/lane/eye_dump.dat doc/eye_tt.png --run "schematic, seed 1, $$lt"; \
	$(PY) model/plot_model.py $(RUN)/model/tt/model doc --corner tt --run "model, seed 1, $$mt"

# the block rows per corner from one signoff run (RUN=its spec folder) into doc/blocks_rows.md
BLOCK_BENCHES := ladder offset clock scan
blocks-table:
	@set -e; t=$$($(RUN_TITLE) $(RUN)/ladder/tt/run_info.txt); args=""; \
	for c in $(CORNERS); do for b in $(BLOCK_BENCHES); do args="$$args $$c:$$b=$(RUN)/$$b/$$c/command.log"; done; done; \
	python3 benches/blocks_table.py --title "Block rows from one sign-off run ($$t)" $$args > doc/blocks_rows.md

# the project's own tests: measurement programs, model, register generation, RTL lint
tests: all setup
	tests/cases/eye_test.sh
	tests/cases/prbs_check_test.sh
	tests/cases/pulse_check_test.sh
	tests/cases/model_params_test.sh
	$(MAKE) -s model-test
	$(MAKE) -s regs-check
	$(MAKE) -s rtl-lint

check: tests
	signoff run signoff/erdwin.toml

flow:
	python3 benches/bench.py flow

# channel: loss and Z0 (.ac), pulse against the FFT of S21, in-phase crosstalk, loss plot
channel: all setup
	benches/run_deck.sh benches/chan_ac.sp tt $(CURDIR)/build/run/chan/ac_tt
	benches/run_deck.sh benches/chan_pulse.sp tt $(CURDIR)/build/run/chan/pulse_tt
	$(BIN)/pulse_check build/run/chan/ac_tt/chan_ac_s.txt build/run/chan/pulse_tt/chan_pulse_t.txt
	benches/run_deck.sh benches/chan_xtalk.sp tt $(CURDIR)/build/run/chan/xt_tt
	$(PY) tools/plot_channel.py build/run/chan/ac_tt/chan_ac_s.txt

# R4 margins at the two corners where they are tightest; recorded in doc/margins_tx.md
# and doc/margins_rx.md
MARGIN_CORNERS := ff_cold ss_hot
margins:
	@set -e; for c in $(MARGIN_CORNERS); do \
	  echo "== margin_tx $$c"; benches/run_deck.sh benches/margin_tx.sp $$c $(CURDIR)/build/run/margins/tx_$$c; \
	  echo "== margin_rx $$c"; benches/run_deck.sh benches/margin_rx.sp $$c $(CURDIR)/build/run/margins/rx_$$c; \
	done

# crossed corners (doc/crossed_corners.md), outside CI
crossed:
	benches/crossed_corners.sh

# every cell's own deck at tt
CELL_DECKS := $(wildcard benches/tb_*.sp) benches/cal_slicer.sp
cells:
	@set -e; for d in $(CELL_DECKS); do \
	  echo "== $$d"; benches/run_deck.sh $$d tt $(CURDIR)/build/run/cells/$$(basename $$d .sp); \
	done

# the logic bench's corner tables: the block decks at each corner (five corners side by
# side, two ngspice processes each), at the model's seed;
# only params.txt (scalars and per-code tables) is kept, the pad waveforms are not committed.
# Each table names the commit of the circuits it came from, so the target refuses to run
# while cells/, levels/, channel/ or benches/ have uncommitted changes, and writes no table
# if they moved away from that commit during the decks.
CORNERS := tt ss_hot ss_cold ff_hot ff_cold
model-corners: all
	@set -e; dirty=$$(git status --porcelain -- cells levels channel benches); \
	if [ -n "$$dirty" ]; then \
	  echo "model-corners: uncommitted changes in cells/, levels/, channel/ or benches/; commit them first"; \
	  echo "$$dirty"; exit 1; fi; \
	commit=$$(git rev-parse --short=7 HEAD); \
	seed=$$(python3 -c 'import sys; sys.path.insert(0, "benches"); import bench; print(bench.MODEL_SEED)'); \
	mkdir -p build/run/corners; pids=""; \
	for c in $(CORNERS); do \
	  python3 benches/model_decks.py --corner $$c --seed $$seed --jobs 2 \
	    --run $(CURDIR)/build/run/corners/$$c --params $(CURDIR)/build/run/corners/$$c/params \
	    > build/run/corners/$$c.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for p in $$pids; do wait $$p || { kill $$pids 2>/dev/null || true; \
	  echo "model-corners: a corner's decks failed (build/run/corners/*.log)"; exit 1; }; done; \
	if [ -n "$$(git status --porcelain -- cells levels channel benches)" ] || \
	   ! git diff --quiet $$commit -- cells levels channel benches; then \
	  echo "model-corners: cells/, levels/, channel/ or benches/ changed during the decks; no table written"; \
	  exit 1; fi; \
	for c in $(CORNERS); do \
	  { echo "# generated by make model-corners (benches/model_decks.py, corner $$c): the block decks' measured tables"; \
	    echo "# circuits: commit $$commit (cells/, levels/, channel/ and the block decks as committed there)"; \
	    cat build/run/corners/$$c/params/params.txt; } > tests/cases/model_corners/$$c.txt; \
	done

# the model bench's decks and training at ss_hot over the twenty mismatch seeds, two seeds
# side by side (3 ngspice processes each); each seed's params folder stays in
# build/model_seeds/s<N> for a later --train-only
model-seeds: all
	python3 benches/model_seeds.py

# the offset and clock benches over the twenty seeds (CI runs OFFSET_SEEDS and CLOCK_SEEDS
# of benches/bench.py)
BLOCK_CORNERS ?= ss_hot ss_cold
blocks-seeds: setup
	@set -e; mkdir -p build/blocks_seeds; args=""; \
	for c in $(BLOCK_CORNERS); do for b in offset clock; do \
	  python3 benches/bench.py $$b --all-seeds --corner $$c --run $(CURDIR)/build/blocks_seeds/$${b}_$$c \
	    > build/blocks_seeds/$${b}_$$c.out 2> build/blocks_seeds/$${b}_$$c.err || { \
	    echo "blocks-seeds: $$b at $$c failed (build/blocks_seeds/$${b}_$$c.err)"; exit 1; }; \
	  args="$$args $$c:$$b=build/blocks_seeds/$${b}_$$c.out"; \
	done; done; \
	python3 benches/blocks_table.py --title "Offset and clock benches over the twenty seeds, commit $$(git rev-parse --short=7 HEAD)" \
	  $$args > doc/blocks_seeds.md

clean:
	rm -rf build
