# sso: the slicers see twice the pad shift at ss_hot, from ckamp and not from the delay

**What failed.** Nothing gated failed. The row's figure at the pads is 2.25 ps at ss_hot
against 4 ps. The shift the slicers see, a DQ pad crossing against the dck and dckb rises
on either side of it, is 4.14 ps at ss_hot (benches/sso.sp, schematic, 2 ps step). A 1 ps
step gives 4.04 ps. At ss_cold it is 2.83 ps, and at tt 2.23 ps. Review L4 expected the
slicer figure to grow because the clock edge leaves the CK pad one insertion (362 ps at
ss_hot) before it samples, while the TX rail rings near 0.9 GHz. That is not where the
growth comes from. With the CK pad record delayed by the measured insertion in place of
dck, the figure is 2.26 ps, the same as at the pads.

**Why.** The clock path moves its edges more than the CK pad crossing moves. Over the 64
edges at ss_hot, the quiet-to-in-phase change of the pad crossing is at most 1.47 ps, but
that of dck is 3.59 ps. The delay line passes cka's shift through about 1:1, so the
growth is in ckamp. In one case the pad crossing did not move at all, at any level from
25 % to 75 % of the swing, yet cka moved 1.41 ps. N3 and N4 switch on the data
boundaries, half a UI from the clock's crossings, and their coupling and the VSSQ bounce
put 5 to 12 mV on the CK pad within about 30 ps of each crossing. That falls inside
ckamp's own resolving time (pad to cka about 55 ps at ss_hot). ckamp responds to a
window of the pad waveform, not to its threshold crossing. A scratch variant of the deck
carried the real clock path in all six copies (not committed; 743 CPU s at ss_hot) and
split the slicer figure by cause. At ss_hot it is 1.92 ps with ideal bumps (crosstalk
alone) and 2.58 ps with uncoupled lines (bounce alone). At ss_cold it is 1.49 ps and
1.62 ps. Both causes reach the slicers through ckamp.

**What it means and what to try.** The locked row holds at the pads, as written. At the
slicers, ss_hot's 4.1 ps is more than the 4 ps that the timing budget gives crosstalk
and bounce together (architecture, section Budgets), which the budget carries unchanged
from the pad to the slicers. The lane's eye width is referred to the received clock at
its pad, so it misses this share too; the lane's PRBS check at the slicers does not. The
finding stands in signoff/pending as `sso_slicer_shift`. None of these were tried here:

- a faster ckamp first stage, which narrows the window it reads;
- a shield or a held line beside CK on its unshielded side (N3, k = 0.24), which
  removes the larger part of the crosstalk.
