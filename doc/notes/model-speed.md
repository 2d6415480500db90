# Model: bits a CPU second

**What failed.** The first train run (synthetic params, a private logic stub, 1e6 PRBS-31
bits) ran 86,000 bits a CPU second against an aim of 1e6.
**Why.** Profiling (perf) showed four costs: the neighbours' crosstalk summed over about
40 bits for every sample; Verilator's makefile compiling the model's own sources at -Os,
because its OPT_FAST comes after -CFLAGS on the command line; floor and fmod as library
calls in the index arithmetic (no -march); and the pad-clock crossing re-summing the
victim's bounce at every Newton step.
**Fix.** The neighbours' sums are tabulated over one PRBS-7 period (127 ui, 0.1 ps) at
start, since their bits repeat; `-MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2"`
in model/model.mk; index arithmetic without library calls; the victim's share on the
clock pad read once at the quiet crossing's grid (assumption 5 of the link model note).
Steps, same run: 86,000 → 217,000 → 283,000 → 461,000 → 563,000 bits/s with the stub;
610,000 to 670,000 with the real logic (the machine is shared, so runs vary by 10 %).
The aim of 1e6 is not met: the rest is the victim's sums at each sample (about 25 %),
the crossing (11 %) and the Verilated logic (about 12 %).
