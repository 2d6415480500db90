# mux2: pad clock high 1 ps longer than low

- Failed: tb_mux2 at tt with the output inverter at 6 + 6 fins: the clock lane's pad
  was high 63.5 ps and low 61.5 ps (ck_dcd_ps = 1.0); the data lane's bits alternate
  long/short the same way.
- Why: y (the clocked inverters' node) rises through two PMOS in series and falls
  through two NMOS in series; with equal fins the rise is slower, so q falls later than
  it rises, and txdrv passes that on.
- Fix: output inverter 6 p / 7 n fins (one size step; 4 p fins in the stacks
  overshot to -1.2 ps). tb_mux2 at tt: ck_dcd_ps = -0.08.
