# slicer: one-sided trim bank moved the toggle point by 40 mV

**What failed.** First cut of the tail-current trim: six PMOS switches (gate = trim bit) and
binary resistors from the tail into dr only, with a fixed 31.5-unit branch into di. At
code 31 (nominally balanced) the toggle point sat at +50 mV (run: scratch deck `s1`, tt,
`cells/slicer.sp` of that time). Removing the trim branches left +0.6 mV (`v_bare`, tt), so
the core was symmetric.

**Why.** At 0.7 V the PMOS StrongARM integrates for only ~10 ps before its cross-coupled
PMOS conduct; its pre-regeneration gain is about (gm/I) x |Vtp| ~ 1. di and dr carry only
~0.8 fF each, so the five switched-off branches hanging on dr (each 0.15 fF of wire plus a
switch junction behind 17..300 kohm) slowed dr enough to move the toggle point by tens of
mV.

**Fix.** Both sides carry the same seven RC branches whatever the code: di gets six
always-off dummies of the switched branches, dr an always-off dummy of the fixed branch.
Code 31 then sat at -0.9 mV (`tc_b` runs, tt).

A second attempt, steering each bit between a PMOS switch into dr and an NMOS switch into
di (no inverters), was dropped: the NMOS stops conducting once di passes ~0.45 V, so its
units were weaker than the PMOS ones; code 32 sat below code 31 (runs `tc_a`, tt).
