# model: the link model around the Verilated erdwin_logic (included by the top Makefile)
#   make model         builds build/bin/erdwin_model (Verilator into build/model/obj)
#   make model-test    the model's measurement and parser tests (tests/cases/model_units/run.sh)
MODEL_SRC := $(wildcard model/*.cpp)
MODEL_HDR := $(wildcard model/*.hpp model/*.h rtl/*.svh) tools/eye.hpp
MODEL_RTL ?= $(filter %_pkg.sv,$(sort $(wildcard rtl/*.sv))) $(filter-out %_pkg.sv,$(sort $(wildcard rtl/*.sv)))
MODEL_OBJ ?= build/model/obj
MODEL_BIN ?= build/bin/erdwin_model

.PHONY: model model-test
model: $(MODEL_BIN)

# g++ through Verilator's own makefile at -O2 (its default -Os comes after -CFLAGS), no -march
$(MODEL_BIN): $(MODEL_SRC) $(MODEL_HDR) $(MODEL_RTL) model/model.mk
	@test -n "$(strip $(MODEL_RTL))" || { echo "model: no rtl/*.sv to verilate"; exit 1; }
	@mkdir -p $(dir $(MODEL_BIN)) $(MODEL_OBJ)
	verilator --cc --exe --build -O2 -j 2 -Wno-fatal -Irtl --top-module erdwin_logic -Mdir $(MODEL_OBJ) \
	  -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" \
	  -CFLAGS "-O2 -std=c++17 -I$(CURDIR)/model" -o $(abspath $(MODEL_BIN)) \
	  $(MODEL_RTL) $(abspath $(MODEL_SRC))

model-test:
	tests/cases/model_units/run.sh
