# dline: edge in flight moves 1.15 units at ss_hot with the fast passives

**What failed.** tb_dline at ss_hot with R and C x 0.85: switching en31 while an edge passes
moves that edge by 3.21 ps against a 2.78-ps step (1.15 units; no edge added or lost). The
locked ss_hot gives 3.08 against 2.81 ps (pending item dline_midedge_ss_hot); every other
crossing stays within one step (2.43 to 2.72 ps).

**Why.** As at ss_hot, en's own ramp couples into the node through the 6-fin MOS
capacitor while the node switches (cell comment). With the fast passives the deck's
200 ohm in series with en is 170 ohm, so the ramp is sharper, and the node's wire load is
15 % smaller against a unit that does not scale; both raise the coupled share. Not
separated by a run.

**Fix.** Nothing new: the case joins dline_midedge_ss_hot for the line's redesign
(pending dline_match_redesign). A slower en edge from the logic's flop is the obvious
candidate; untried.
