* bias: mirrors the bench's 25 uA (a current into ibias) into gate voltages for ckamp.
* pbias sets ckamp's PMOS tail (a pmos_lvt of 2 fins on pbias carries 25 uA); nbias is an
* NMOS gate voltage for 25 uA a 2-fin nmos_lvt, reserved for the duty-cycle correction
* loop of R5 (no load on it in the first cut of ckamp).
* The RX side shares no bias between the data and monitor paths (R10); this cell feeds
* ckamp alone.
.subckt bias ibias nbias pbias vdd vss
Nmn0 ibias ibias vss vss nmos_lvt l=20n nfin=2   $ diode for the 25 uA; 2 fins keep Vgs ~0.3 V, well inside the source's compliance
Rnb ibias nbias {20k*rscale}                     $ nbias is ibias filtered: 20k with Cnb, 0.2 ns, keeps ckamp's kick off the mirror
Cnb nbias vss {10f*cscale}
Nmn1 pbias nbias vss vss nmos_lvt l=20n nfin=2   $ mirror 1:1, 25 uA into the PMOS diode
Nmp1 pbias pbias vdd vdd pmos_lvt l=20n nfin=2   $ PMOS diode: ckamp's tail of N fins carries N/2 x 25 uA
Cpb pbias vdd {50f*cscale}                       $ decouples pbias to vdd so the tail current follows vdd bounce, not the clock
.ends bias
