# tests/logic_bench/logic.mk: the logic's self-checking bench around the link model (included by
# the top Makefile, paths from the top).
#   make logic-bench   builds the bench, runs its cases, then the Icarus reset test (logic-reset)
# LOGIC_PARAMS is one folder a corner (tt, ss_hot, ss_cold, ff_hot, ff_cold): each corner's
# measured tables from the block decks (tests/cases/model_corners/CORNER.txt: clock path,
# dividers, demux mapping, ladders, slicers) with synthetic pad waveforms scaled to its vddq,
# written into build/ by tests/cases/model_synthetic/make_params.py.
LOGIC_CORNERS   := tt ss_hot ss_cold ff_hot ff_cold
LOGIC_PARAMS    ?= build/logic_params
LOGIC_OBJ       := build/logic_bench/obj
LOGIC_BIN       := $(LOGIC_OBJ)/logic_bench
LOGIC_SRC       := $(wildcard tests/logic_bench/*.cpp) $(filter-out model/erdwin_model.cpp,$(wildcard model/*.cpp))
LOGIC_HDR       := $(wildcard tests/logic_bench/*.hpp model/*.hpp model/*.h rtl/*.svh) tools/eye.hpp
LOGIC_RTL_FILES := $(filter %_pkg.sv,$(sort $(wildcard rtl/*.sv))) $(filter-out %_pkg.sv,$(sort $(wildcard rtl/*.sv)))

.PHONY: logic-bench logic-bench-build logic-params
logic-bench-build: $(LOGIC_BIN)

# g++ -O2 through Verilator's makefile (its -Os comes after -CFLAGS otherwise), no -march;
# --assert compiles the RTL's assertions in, and the bench counts them
$(LOGIC_BIN): $(LOGIC_SRC) $(LOGIC_HDR) $(LOGIC_RTL_FILES) tests/logic_bench/logic.mk
	@test -n "$(strip $(LOGIC_RTL_FILES))" || { echo "logic-bench: no rtl/*.sv to verilate"; exit 1; }
	@mkdir -p $(LOGIC_OBJ)
	verilator --cc --exe --build -O2 -j 2 --assert -Wno-fatal -Irtl --top-module erdwin_logic -Mdir $(LOGIC_OBJ) \
	  -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" \
	  -CFLAGS "-O2 -std=c++17 -I$(CURDIR)/model -I$(CURDIR)/tests/logic_bench" -o logic_bench \
	  $(LOGIC_RTL_FILES) $(abspath $(LOGIC_SRC)) > build/logic_bench/build.log 2>&1 \
	  || { tail -40 build/logic_bench/build.log; exit 1; }

logic-params:
	@set -e; for c in $(LOGIC_CORNERS); do \
	  python3 tests/cases/model_synthetic/make_params.py $(LOGIC_PARAMS)/$$c --table tests/cases/model_corners/$$c.txt; \
	done

logic-bench: $(LOGIC_BIN) logic-params
	@MAKE="$(MAKE)" tests/logic_bench/run.sh $(LOGIC_BIN) $(LOGIC_PARAMS)
