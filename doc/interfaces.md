# erdwin-scan: cell ports and timing contract

This page fixes the port order of every leaf cell and the timing that each cell promises
its neighbours. Sizes are the cell files' own business; their reasons sit beside the
devices. UI = 62.5 ps; the 8 GHz clocks have a 125 ps period; "ck high" is half of it.

## Conventions (every cell)

- One `.subckt` a file, `cells/NAME.sp`, ports in the order below, power last.
- Devices are ASAP7 BSIM-CMG instances, names starting with N (`Nmn1 d g s b nmos_lvt l=20n
  nfin=2`), models `nmos_lvt|rvt|slvt`, `pmos_lvt|rvt|slvt`, L = 20 nm. Bulk of an nmos on
  the cell's vss, of a pmos on its vdd.
- Every local net carries `C... net vss {0.15f*wscale*cscale}`; every clock-distribution
  net (a net that carries an 8, 4 or 2 GHz clock between stages) carries
  `{2f*wscale*cscale}`. Every resistor is `{R*rscale}`, every capacitor `{C*cscale}`.
  `vdd`, `vddq`, `rscale`, `cscale`, `wscale` are .params of the corner header.
- No B source, XSPICE model, ideal switch, controlled source or ideal delay in a cell.
- Codes are static CMOS levels (0 or vdd of the cell's own rail). Trims and DAC codes are
  binary, bit 0 the least significant. Delay-line codes are thermometer (`en0..en62`).

## Transmit side (TX die: core rail vdd/vss, driver rail vddq/vssq)

| cell | ports | contract |
|---|---|---|
| txclkbuf | `cki ckib ckq ckqb i ib q qb vdd vss` | buffers the bench's 8 GHz I, IB, Q, QB into CMOS phases; q lags i by 31.25 ps (quadrature); DCD ≤ 1 ps, I-to-Q skew ≤ 1 ps |
| txclkdiv | `i ib c4 c4b c2 c2b vdd vss` | TSPC ÷2 and ÷4: c4 at 4 GHz, c2 at 2 GHz (= ck2g_tx, the RTL's launch clock, launching on c2 rising); self-starting; the cell's comments name the nodes and `.ic` values that start it in a known state |
| ser4 | `d0 d1 d2 d3 c2 c2b c4 c4b q vdd vss` | TSPC 4:1; samples d0..d3 half a 2 GHz cycle after the RTL launches them (on c2 falling); sends d0 first; q changes only while i is low, so mux2's `de` is steady while i is high |
| mux2 | `de do ck ckb q vdd vss` | q = de while ck high, do while ckb high; `do` passes a latch transparent while ck is high, so it is steady while selected (R4). The clock lane uses one with de = vdd, do = vss, ck = q, ckb = qb |
| txdrv | `in pad vdd vss vddq vssq` | pre-driver on vdd/vss, N-over-N SST stage on vddq/vssq; R_out 50 ohm ±10 % at tt; 0 to vddq/2 into 50 ohm to ground; in = 1 drives the pad high |
| pad | `pad vss` | pad and ESD capacitance, 120 fF × cscale (slicer gates add to it) |
| term | `pad vss` | 50 ohm × rscale to ground |

Word order on the wire: txd[0] first, txd[7] last. The even ser4 takes txd[0], txd[2],
txd[4], txd[6] as d0..d3 and the odd ser4 txd[1], txd[3], txd[5], txd[7]; mux2 sends the
even bit while i is high and the odd bit while i is low.

## Receive side (RX die: one vdd/vss pair behind the RX bumps)

| cell | ports | contract |
|---|---|---|
| bias | `ibias nbias pbias vdd vss` | mirrors the bench's 25 uA (into ibias) into gate voltages for ckamp |
| ckamp | `in nbias pbias ck ckb vdd vss` | CT PMOS-input amplifier; its fixed reference is the RC mean of `in` (τ ≥ 5 ns, node `vref`, which a bench may start with `.ic` at vddq/4); CML to CMOS, rail-to-rail ck/ckb; ck rises when the pad clock rises |
| dline | `a ab en0 .. en62 y yb vdd vss` | a → y and ab → yb, one matched chain each; 63 equal switched-load unit cells, cell k loaded while en_k = 1; the logic drives each en_k from its own flop and changes one bit per update (thermometer, review case 1), so a step that lands mid-edge moves that edge by at most one unit. Span ≥ 105 ps at ff, step ≤ 3.5 ps at ss |
| slicer | `in ref ck trim0 trim1 trim2 trim3 trim4 trim5 cal q qb vdd vss` | PMOS StrongARM deciding in − ref on ck rising; series gate from the pad, shunt to ref behind it while cal = 1 (R3); 6-bit tail trim, offset-binary (code 0 ≈ −47 mV, 63 ≈ +47 mV, step ≈ 1.5 mV); SR latch: q = 1 when in > ref, held until the next decision |
| refdac | `code0 code1 code2 code3 code4 code5 ref vdd vss` | unbuffered 6-bit ladder from vdd, ≥ 2 pF at ref; 2 mV at code 0 to 222 mV at code 63 (3.5 mV steps); two identical instances (dref, mref) |
| rxclkdiv | `ck ckb c4 c4b c2 c2b vdd vss` | TSPC ÷2, ÷4; c4 toggles on each rising edge of `ck`; c2 (= ck2g_rx or ck2g_mon) is c4 ÷ 2; comments give the `.ic` that starts it in a known state |
| demux4 | `d le c4 c4b c2 c2b q0 q1 q2 q3 vdd vss` | input latch transparent while `le` is high; first stage captures on c4 rising and c4b rising; q0..q3 in time order (q0 earliest), updated after c2b rises and steady across c2's rising edge, where the RTL captures them; each output held ≥ 400 ps |

## How the receive side is wired (levels/rx.sp)

- CK pad → ckamp → ck, ckb → dline(ddly) → dck, dckb and dline(mdly) → mck, mckb.
- Even slicer: ck = dck, ref = dref. Odd slicer: ck = dckb, ref = dref. Monitor slicer:
  ck = mck, ref = mref. All three `in` on the DQ pad.
- Data rxclkdiv: ck = dckb, ckb = dck, so c4's edges come half a clock period after each
  even decision (review case 5). Even demux4: le = vdd (always transparent). Odd demux4:
  le = dck, so the odd decision, made on dckb, is held across the divider's edges (review
  case 5). rxd[0..7] are in time order, {odd q0, even q0, odd q1, even q1, ...}: the odd
  decision held by the latch reaches the same first-stage edge as the even decision made
  half a clock period after it (found in the first lane run at tt; benches/lane.py).
- Monitor rxclkdiv: ck = mckb, ckb = mck; monitor demux4 le = vdd.
- Loads: dck and dckb, and mck and mckb, carry equal loads (a dummy where the real loads
  differ), so the even/odd skew stays in budget.
