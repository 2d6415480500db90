# channel: half the delay in the T line hid three quarters of the crosstalk

**What failed.** The first cut of `chan3` put half of the line's L and C (half the delay)
in a 6-section coupled ladder and the other half in three uncoupled ideal T lines. At tt,
with the cross-section of the first cut (t = 1.0 um, h = 2.0 um), `benches/chan_xtalk.sp`
gave dq_shift_ps = 0.06 and `benches/chan_ac.sp` gave NEXT -23.9 dB at 8 GHz. A ladder
carrying 98 % of the delay in 24 sections, the reference, gave 0.22 ps and -18.7 dB.
The coupled-length error understated the in-phase shift by about 4x and NEXT by 5 dB.
IL and Z0 also moved with the split (2.01 dB and 2.09 dB at 8 GHz).

**Why.** The mutual L and C exist only in the ladder. The T lines are uncoupled, so the
ladder's share of the delay is its share of the coupled length. The even-mode loss and
impedance difference that moves the edge builds up along the coupled length only. Lowering
the share also fails another way: the skin branches' internal inductance (102 nH/m at
8 GHz) comes out of the ladder's external L, and below a share of about 0.4 the
K coefficients pass 1.

**Fix.** The ladder carries 0.9 of the delay in 10 sections of 1.2 ps, and the T lines
carry the rest. Against the 98 % reference: shift 0.21 ps (0.22), NEXT -19.3 dB (-18.7).
The thickness and height were then reset (1.05 um, 2.1 um) for 2.0 dB and 50 ohm with this
split. Final figures: doc/channel.md.
