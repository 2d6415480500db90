# demux4: bench would not start, and a measure named "errors"

**Operating point.** The first tb_demux4 run stopped in the operating point (gmin and
source stepping failed, every node NaN; tb_demux4, tt). A TSPC stage's output floats while
its clock is low, so the DC matrix is singular, and BSIM-CMG returns NaN there. Fix: the
demux benches start with `uic` (and margin_rx sets the divider's state with the `.ic` from
cells/rxclkdiv.sp); the first two c2 periods are not checked. The lane will need the same
(or `.ic` on the demux's internal nodes) when it takes an operating point.

**Measure name.** A measure called `errors` made benches/run_deck.sh report a failed run
(its check takes any log line beginning with "error" as an ngspice error). Renamed
`bit_errors`.
