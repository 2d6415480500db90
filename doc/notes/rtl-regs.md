# Logic: the register block is written directly in SystemVerilog

**What failed.** PeakRDL-regblock 1.3.1 (cpuif passthrough, `--default-reset arst_n`)
generated a register block from rtl/erdwin.rdl that Yosys read_slang accepted (0 errors,
0 warnings) but `verilator --lint-only -Wall` did not: 19 MULTIDRIVEN warnings (its
`field_combo` struct is written from one always_comb per field), 5 UNUSEDSIGNAL
(decoded_err, is_valid_addr, is_valid_rw, upper bits of decoded_wr_data and
decoded_wr_biten) and 3 UNUSEDPARAM on its package. The logic's lint target allows no
warning and no waiver on generated code.
**Fix.** rtl/regs.sv is written directly from the same .rdl, not generated: the offsets, fields, access and
reset values are the ones the .rdl gives; CODES, TRIMS and TRIMS_M read the codes driven
and send write strobes that the top takes only with CTRL.override set and the sequencer
idle. The C header (model/erdwin_regs.h, peakrdl-cheader 1.1.0) and the table
(doc/registers.md, peakrdl-markdown 1.0.3) are still generated from the .rdl by `make regs`,
which also writes regblock's output to build/regs so the comparison can be repeated.
**Run.** `make regs` then the lint of build/regs/erdwin_regs_pkg.sv and erdwin_regs.sv
(27 warnings); `make rtl-lint` on the hand-written block: 0 warnings.
