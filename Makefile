# erdwin-scan: build, lane, sign-off.
#   make          builds the C++ tools into build/bin and the link model around the Verilated logic
#   make tests    the project's own tests (measurement programs, model, registers, RTL lint)
#   make lane     runs the transistor lane at tt on the codes the logic trains on the model,
#                 prints its figures, draws doc/eye_tt.png
#   make check    builds, then runs the project's sign-off: signoff run signoff/erdwin.toml
#   make channel  channel decks at tt (loss, pulse against FFT of S21, crosstalk), plot
#   make margins  the R4 margin decks at ff_cold and ss_hot, results into build/margins
# Python packages (plots, register generation) are pinned in tools/requirements.txt and
# installed into build/venv by the first target that needs them.
CXX      ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra
BIN      := build/bin
TOOLS    := $(patsubst tools/%.cpp,$(BIN)/%,$(wildcard tools/*.cpp))
VENV     := build/venv
PY       := $(VENV)/bin/python

.PHONY: all setup tests lane check channel margins cells clean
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
	$(PY) benches/bench.py lane --corner tt --plot doc/eye_tt.png

# the project's own tests: measurement programs, model, register generation, RTL lint
tests: all setup
	tests/cases/eye_test.sh
	tests/cases/model_params_test.sh
	$(MAKE) -s model-test
	$(MAKE) -s regs-check
	$(MAKE) -s rtl-lint

check: tests
	signoff run signoff/erdwin.toml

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

# every cell's own deck at tt
CELL_DECKS := $(wildcard benches/tb_*.sp) benches/cal_slicer.sp
cells:
	@set -e; for d in $(CELL_DECKS); do \
	  echo "== $$d"; benches/run_deck.sh $$d tt $(CURDIR)/build/run/cells/$$(basename $$d .sp); \
	done

clean:
	rm -rf build
