# Blocks: the scan moves vref_d with the whole RX die (scan_disturb_mv open)

Superseded reading: since ebe3cbc the row reads the data slicers' input at their sampling
instants with the codes on the RX rail (doc/notes/scan-disturb-reading.md); the figures
below are v(vref_d) against the bench's ground, now printed as scan_vref_gnd_mv. Attempts
against the new reading: doc/notes/scan-disturb-attempts.md.

**What failed.** The locked row scan_disturb_ref (0.5 mV at most) fails at every corner.
Figures from the schematic: `benches/blocks_scan.py --corner C --jobs 2` at d6ddb32, seed
1, two copies of the rx level in one transient (benches/blocks_scan.sp), ten scan updates
from 1.1 ns, 130 ps apart, 2 ps fixed maximum step:

| figure | ss_hot | tt | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| scan_disturb_mv: v(vref_d), scanning against frozen | 0.635 | 1.537 | 0.861 | 2.267 | 2.896 |
| the die's vss, against the bench ground | 0.642 | 1.559 | 0.870 | 2.313 | 2.955 |
| vref_d against its own die's vss | 0.008 | 0.026 | 0.011 | 0.050 | 0.065 |
| the data slicers' input, dq - vref_d | 0.351 | 0.658 | 0.387 | 0.820 | 1.249 |
| scan_disturb_ps (row met, 0.5 ps) | 0.052 | 0.031 | 0.033 | 0.040 | 0.042 |

The row's figure is v(vref_d) against the bench's ground, as the deck names the node. The
whole RX die moves: vdd by as much as vss, and vref_d within 0.07 mV of vss.

**Why.** The largest change comes 25 to 31 ps after mref steps from 31 to 32, when all six
ladder bits change in one update. The bits drive the ladder's tree gates (48 to 288 fins a
switch) and its code inverters on the RX rail, and that charge returns through the one
RX bump pair (30 pH + 20 mOhm each), so the die's rails bounce against the interposer
ground within the code edge; the on-die decap sits between the die's two rails and does
not hold their common mode (as for the TX bumps, channel/bumps.sp). vref_d, decoupled to
vss, follows vss. Largest change after each update, mV (the update that opens each window):

| corner | 29 | 30 | 31 | 32 | mdly 25 | 33 | 27 | mdly 26 | 26 | mdly 27 |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 0.18 | 0.13 | 0.18 | 0.63 | 0.11 | 0.27 | 0.51 | 0.22 | 0.27 | 0.32 |
| tt | 0.39 | 0.25 | 0.40 | 1.54 | 0.21 | 0.43 | 1.06 | 0.33 | 0.55 | 0.61 |
| ff_cold | 0.70 | 0.37 | 0.68 | 2.90 | 0.53 | 0.81 | 2.11 | 0.64 | 1.34 | 1.51 |

Single-bit steps give 0.13 to 0.70 mV. Once mdly differs from the frozen copy's, the
monitor's current pulses land elsewhere in each clock period, and the rails' ripple
differs by 0.2 to 0.6 mV every cycle from then on.

**Check of the cause.** The ff_cold scan deck that d6ddb32 wrote, run with `ngspice -b`
on a copy of channel/bumps.sp whose rxbumps inductors are 0.01 pH: vref_d's change falls
from 2.90 to 0.018 mV and the edge shift from 0.042 to 0.003 ps. The slicers' input
change stays at 0.93 mV: that part is the monitor slicer's kickback on the shared dq pad,
which moves with the monitor's phase, not the rail.

**Step.** At ss_hot a 1 ps maximum step gives 0.651 mV against 0.635 mV at 2 ps, and
0.0527 against 0.0524 ps (`benches/blocks_scan.py --corner ss_hot --only scan --t-max 1`
at 4b33db8, the same deck).
With both copies frozen (`--floor`, ss_hot) the two copies agree to the last digit
(0.000000 ps and mV).

**Fix (open; none of it is in the files of this bench).** Not tried:
- Logic: change mref one bit per update, so no update switches more than one bit's gate
  charge (the DACs settle and the scan blanks its count meanwhile). Single-bit steps
  still give up to 0.70 mV at ff_cold, so this alone does not meet the row.
- Ladder: slow its code edges where they enter (series resistance at the code pins before
  the tree and inverters): the bounce is the bumps' L di/dt.
- Package model: a second RX vdd/vss bump pair halves the inductance of the common mode.
- Row: read the reference against the die's own vss (0.065 mV at worst) or as the slicers'
  input (1.25 mV at worst); only the locked row's owner can choose that.
