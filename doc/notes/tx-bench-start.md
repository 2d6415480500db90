# tx benches: operating point, kit buffers, long measure names

- Failed: tb_txdrv's operating point printed "singular matrix" during gmin stepping, and
  tb_tx's printed "gmin stepping failed" before source stepping succeeded; run_deck.sh
  counts both as failures. tb_ser4, tb_txclkdiv and tb_mux2 then failed outright ("source
  stepping failed", "timestep too small" at the initial point).
- Why: TSPC dynamic nodes, latch hold nodes and clocked-inverter stacks have no DC path
  in one clock phase, so Newton has no well-posed operating point to find.
- Fix: decks with such nodes run `.tran ... uic` with the divider's `.ic` and
  `.option rshunt=1e10` (10 Gohm, 70 pA at vdd), and every measure starts after 50 ps of
  power-up (or later where power-up leaves the ser4 flops sending their start state).
  tb_txdrv keeps an operating point with `rshunt=1e10 gminsteps=0`.
- Failed: the kit's BUFx2_ASAP7_75t_R from asap7sc7p5t_28_R.sp stops ngspice with
  "incorrect model type": the kit netlist instantiates M devices, and the OSDI
  BSIM-CMG models bind only to N devices.
- Fix: tb_tx writes the buffer with N devices and the kit cell's fin counts (rvt,
  2 + 2 fins in, 6 + 6 out).
- Failed: a measure named with 20 characters (e_predrv_data_fj_bit) was not printed:
  ngspice leaves no blank before "=", and run_deck.sh's awk needs one. Names here stay
  under 20 characters.
