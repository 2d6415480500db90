# Temperature and speed on ASAP7 at this supply: which is slower, cold or hot?

Deck: `benches/temp_speed.sp` (an 8-stage chain of 2 + 2-fin lvt inverters, each loading the
next and 0.15 fF of wire; the slicer of `cells/slicer.sp` at trim code 31 deciding +-50 mV
about a 100 mV reference on an 8 GHz clock). Commands, from /work/main:

    for c in ss_cold ss_hot ff_cold ff_hot; do
      benches/run_deck.sh benches/temp_speed.sp $c /work/main/build/run/slicer/temp_speed_$c
    done

| corner | vdd | temp | inverter delay / stage | StrongARM decision (ck to oa/ob at vdd/2) | slicer ck-to-q |
|---|---|---|---|---|---|
| ss_cold | 0.665 V | 0 C | 4.60 ps | 23.4 ps | 45.3 ps |
| ss_hot | 0.665 V | 105 C | 5.02 ps | 25.7 ps | 50.0 ps |
| ff_cold | 0.735 V | 0 C | 2.77 ps | 13.9 ps | 27.9 ps |
| ff_hot | 0.735 V | 105 C | 3.03 ps | 15.5 ps | 31.1 ps |

**Hot is slower at both process corners**, by about 9 % (inverter) and 10 % (StrongARM,
ck-to-q) at ss and ff alike. With lvt devices at 0.665..0.735 V the gate overdrive is large
enough that falling mobility with temperature outweighs the falling threshold, so there is
no temperature inversion here. The cold corners stay in the corner list anyway: they are
the fast-hold end of the timing (ff_cold gives the shortest clock-to-q), and rvt/slvt
devices or a lower supply could turn the order over; this deck answers only for lvt at
these supplies.

Figures are the schematic's (cells/slicer.sp as of this run, estimated wire loads,
wscale = 1), one run per corner.
