# rtl/rtl.mk: the logic's targets, included by the top Makefile (paths from the top).
#   make regs          regenerate model/erdwin_regs.h and doc/registers.md from rtl/erdwin.rdl
#   make rtl-lint      verilator --lint-only -Wall, zero warnings; yosys read_slang + synth, no latch
#   make logic-reset   the Icarus reset test: prints reset_unknown_bits = N
#   make logic-smoke   the loopback smoke test (Verilator), five lanes
# PeakRDL is pinned in tools/requirements.txt and installed into build/venv by `make setup`.
#   make regs-check    regenerate into build/regs and compare with the committed files
RTL_VENV  := build/venv
RTL_FILES := rtl/erdwin_pkg.sv rtl/sync_2ff.sv rtl/rst_sync.sv rtl/gray_fifo.sv rtl/pack_cdc.sv rtl/dly_therm.sv \
             rtl/tx_path.sv rtl/prbs_check.sv rtl/rx_path.sv rtl/monitor.sv rtl/offcal.sv \
             rtl/eyescan.sv rtl/centre.sv rtl/dcc.sv rtl/seq.sv rtl/regs.sv rtl/erdwin_logic.sv
RTL_SMOKE_CASES := "" "+phase=0.45" "+toggle_e=70" "+lat_data=40 +lat_mon=50" "+lat_data=13 +lat_mon=33 +phase=0.7"

.PHONY: regs regs-check rtl-lint logic-reset logic-smoke

# regblock's SystemVerilog goes to build/regs for comparison only: rtl/regs.sv is written by
# hand (doc/notes/rtl-regs.md)
regs: setup
	@mkdir -p build/regs model
	$(RTL_VENV)/bin/peakrdl regblock rtl/erdwin.rdl -o build/regs --cpuif passthrough --default-reset arst_n
	$(RTL_VENV)/bin/peakrdl c-header rtl/erdwin.rdl -o build/regs/erdwin_regs.h
	$(RTL_VENV)/bin/peakrdl markdown rtl/erdwin.rdl -o build/regs/registers.md
	{ echo "// Generated from rtl/erdwin.rdl by peakrdl-cheader 1.1.0 (make regs); do not edit."; \
	  cat build/regs/erdwin_regs.h; } > build/regs/erdwin_regs.h.out
	{ echo "<!-- Generated from rtl/erdwin.rdl by peakrdl-markdown 1.0.3 (make regs); do not edit. -->"; \
	  cat build/regs/registers.md; } > build/regs/registers.md.out
	cp build/regs/erdwin_regs.h.out model/erdwin_regs.h
	cp build/regs/registers.md.out doc/registers.md

# the committed header and table equal what the pinned PeakRDL makes from the .rdl
regs-check: setup
	@mkdir -p build/regs
	$(RTL_VENV)/bin/peakrdl c-header rtl/erdwin.rdl -o build/regs/erdwin_regs.h
	$(RTL_VENV)/bin/peakrdl markdown rtl/erdwin.rdl -o build/regs/registers.md
	@{ echo "// Generated from rtl/erdwin.rdl by peakrdl-cheader 1.1.0 (make regs); do not edit."; \
	  cat build/regs/erdwin_regs.h; } | cmp -s - model/erdwin_regs.h \
	  || { echo "regs-check: model/erdwin_regs.h differs from rtl/erdwin.rdl (run make regs)"; exit 1; }
	@{ echo "<!-- Generated from rtl/erdwin.rdl by peakrdl-markdown 1.0.3 (make regs); do not edit. -->"; \
	  cat build/regs/registers.md; } | cmp -s - doc/registers.md \
	  || { echo "regs-check: doc/registers.md differs from rtl/erdwin.rdl (run make regs)"; exit 1; }
	@echo "regs-check: model/erdwin_regs.h and doc/registers.md match rtl/erdwin.rdl"

rtl-lint:
	@mkdir -p build/rtl
	verilator --lint-only -Wall -Irtl $(RTL_FILES) --top-module erdwin_logic
	yosys -p "read_slang -DSYNTHESIS -I rtl $(RTL_FILES) --top erdwin_logic; \
	  synth -top erdwin_logic; select -assert-none t:\$$dlatch t:\$$_DLATCH*; stat" > build/rtl/yosys.log
	@grep -q "Build succeeded: 0 errors" build/rtl/yosys.log || { echo "rtl-lint: read_slang failed"; exit 1; }
	@awk '/=== erdwin_logic ===/{f=1} f && /cells$$/{print "yosys: " $$0; exit}' build/rtl/yosys.log

logic-reset:
	@mkdir -p build/logic_reset
	iverilog -g2012 -gsupported-assertions -Irtl -o build/logic_reset/tb_reset.vvp \
	  $(RTL_FILES) tests/logic_reset/tb_reset.sv 2> build/logic_reset/iverilog.log \
	  || { cat build/logic_reset/iverilog.log; exit 1; }
	vvp -n build/logic_reset/tb_reset.vvp > build/logic_reset/run.log 2>&1 || { cat build/logic_reset/run.log; exit 1; }
	@cat build/logic_reset/run.log
	@grep -Eq "^reset_unknown_bits = [0-9]+$$" build/logic_reset/run.log \
	  || { echo "logic-reset: no reset_unknown_bits line"; exit 1; }

logic-smoke:
	@mkdir -p build/loopback
	cd build/loopback && verilator --binary --timing --assert -Wno-fatal -Wno-lint -Wno-style \
	  -I../../rtl --top-module tb_loopback $(addprefix ../../,$(RTL_FILES)) \
	  ../../tests/logic_reset/tb_loopback.sv -o tb_loopback > build.log 2>&1 \
	  || { cat build.log; exit 1; }
	@set -e; for c in $(RTL_SMOKE_CASES); do \
	  echo "== loopback $$c"; build/loopback/obj_dir/tb_loopback $$c > build/loopback/run.log 2>&1 || true; \
	  grep -E "lane:|bring_up_cycles|status|codes:|word_latency|FAIL|passed|rror" build/loopback/run.log; \
	  grep -q "^1 passed, 0 failed$$" build/loopback/run.log; \
	  ! grep -q "assertion failed" build/loopback/run.log; \
	done
