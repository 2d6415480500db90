# refdac: slow select edges tried and taken out

**Design tried.** Each code bit entered the ladder as two select lines. The code pin drove
the odd switches' gates through a resistor, and one 4 + 4 fin inverter drove the even
switches' gates through an equal resistor. The resistor fell with the line's gate fins, so
a code step would draw its gate charge from the RX rail over half a nanosecond, not 20 ps.

| bit | gate fins a line | resistor | sel falling / selb rising, 10-90 %, ss_hot | same, ff_cold |
|---|---|---|---|---|
| 0 | 1536 | 4 k | 0.51 / 2.13 ns | 0.47 / 2.02 ns |
| 1 | 1152 | 5 k | 0.47 / 1.97 ns | 0.44 / 1.90 ns |
| 2 | 768 | 7 k | 0.43 / 1.82 ns | 0.40 / 1.80 ns |
| 3 | 576 | 10 k | 0.44 / 1.85 ns | 0.41 / 1.84 ns |
| 4 | 384 | 20 k | 0.48 / 2.02 ns | 0.43 / 2.04 ns |
| 5 | 288 | 25 k | sel rising 0.75, selb falling 0.49 ns | 0.79 / 0.46 ns |

The edges are from a deck of one ladder stepping from code 31 to 32, driven by ideal 20 ps
sources (schematic, cell of a80ab22, a build deck that is not committed). A rising edge
takes two to four times as long as a falling one, because the gates' charge grows as the
switches turn on.

**Failure 1: operating points.** The first driver (06feb50) made both senses from two
inverters in series. `python3 benches/bench.py ladder --corner ss_hot` then stopped with
"dac: 12 operating points did not finish gmin stepping", and ngspice reached those codes
only by source stepping. The cause is one more high-gain DC node per bit. The DAC deck asks
every point to converge by gmin stepping, since a point that falls back may leave the
previous plot in place. Fix: the code pin drives the true sense and one inverter the
complement (6833b4d). The ladder rows were then met. Schematic, `python3 benches/bench.py
ladder --corner C` on the tree of 6833b4d, seed 1:

| figure | row | ss_hot | ff_cold |
|---|---|---|---|
| mdac_low_mv | ≤ 10 | 2.251 | 2.117 |
| mdac_high_mv | ≥ 200 | 211.249 | 233.621 |
| mdac_step_max_mv | ≤ 4 | 3.383 | 3.678 |
| mdac_reversals | 0 | 0 | 0 |

**Failure 2: settling, and nothing gained.** The slow edges left no mark on the scan. The
scan figure stayed within 0.013 mV at ss_hot and ff_cold
(doc/notes/scan-disturb-attempts.md, attempt 1): with the codes on the RX rail, their edges'
charge stays on the die. They did delay the ladder. `benches/run_deck.sh benches/tb_refdac.sp
C`, schematic:

| err20_0_63_mv (0.5 LSB = 1.75 mV) | without the resistors (ebe3cbc) | with them (a80ab22) |
|---|---|---|
| tt | 1.363 | 1.529 |
| ss_hot | 4.763 | 5.162 |

**Fix.** Taken out (008c4b6). The cell is as at ebe3cbc, and the ladder rows and the settling
figures are those of ebe3cbc.
