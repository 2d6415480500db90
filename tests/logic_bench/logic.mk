# tests/logic_bench/logic.mk: the logic's self-checking bench around the link model (included by
# the top Makefile, paths from the top).
#   make logic-bench   builds the bench, runs its cases, then the Icarus reset test (logic-reset)
# LOGIC_PARAMS is one folder a corner (tt, ss_hot, ss_cold, ff_hot, ff_cold) as the block decks
# write them, or one set from which the bench makes synthetic corners in memory. The synthetic
# set stands in until the block decks' sets are committed; then LOGIC_PARAMS becomes
# tests/cases/model_params.
LOGIC_PARAMS    ?= tests/cases/model_synthetic
LOGIC_OBJ       := build/logic_bench/obj
LOGIC_BIN       := $(LOGIC_OBJ)/logic_bench
LOGIC_SRC       := $(wildcard tests/logic_bench/*.cpp) $(filter-out model/erdwin_model.cpp,$(wildcard model/*.cpp))
LOGIC_HDR       := $(wildcard tests/logic_bench/*.hpp model/*.hpp model/*.h rtl/*.svh) tools/eye.hpp
LOGIC_RTL_FILES := $(filter %_pkg.sv,$(sort $(wildcard rtl/*.sv))) $(filter-out %_pkg.sv,$(sort $(wildcard rtl/*.sv)))

.PHONY: logic-bench logic-bench-build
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

logic-bench: $(LOGIC_BIN)
	@MAKE="$(MAKE)" tests/logic_bench/run.sh $(LOGIC_BIN) $(LOGIC_PARAMS)
