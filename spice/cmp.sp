* cmp: loop comparator of namib-sense.
* PMOS-input StrongARM latch, two identical clk-gated NAND2s, NAND SR latch.
*   clk high (slot 15, 1.56 us) = evaluate, clk low = precharge (latch nodes pulled to vss).
*   q = 1 when inp > inn. The SR latch holds q/qb while clk is low.
*   rst (active high) forces q = 0, qb = 1 (review R5): it enters qb's NAND (as rstb) and also
*   pulls both StrongARM outputs low, so it wins even if it overlaps clk.
* Why PMOS inputs: the inputs sit at 0.35-0.55 V. At ss -40 C an lv NMOS pair would see
* Vgs = 0.35 V (below threshold) with the tail switch in series; a PMOS pair sees
* Vsg = vdd - Vcm >= 0.53 V at 1.08 V, and more at the nominal 0.45 V.
* No static current: in precharge the tail is off and every latch node is at vss; after a
* decision the cross-coupled pair leaves no path. Supply charge ~ C_nodes * vdd per decision.
* Power-down (clk = rst = 0) = precharge; what is left is off-state leakage, kept down by
* narrow logic NMOS (stacked where they are off in standby), L = 0.5u logic PMOS and tail.
* Measured (benches/cmp.sp): standby 0.15 nA tt, 10 nA ff 125 C; mean 2.4 nA tt at 40 kHz.
.subckt cmp vdd vss inp inn clk rst q qb

* --- clock inverter (the StrongARM needs clkb: tail on and resets off while clk is high).
*     Its NMOS is off whenever clk is low (standby and pd): two minimum devices in series leak
*     a fraction of one. Logic PMOS here and below use L = 0.5u: a minimum-L lv PMOS leaks
*     ~18 nA/um at ff 125 C, a long one ~1 nA/um (the lv NMOS is not helped by L).
xi1p  clkb clk  vdd  vdd  sg13_lv_pmos w=0.5u  l=0.5u
xi1n  clkb clk  i1   vss  sg13_lv_nmos w=0.15u l=0.13u
xi2n  i1   clk  vss  vss  sg13_lv_nmos w=0.15u l=0.13u

* --- tail: w=1u l=0.5u: a few uA while evaluating, decisions in ~10 ns at ss -40 C, far inside
*     the 1.56 us slot; L = 0.5u keeps its off leakage (standby, pd) near 1 nA at ff 125 C
xmt   ns   clkb vdd  vdd  sg13_lv_pmos w=1u l=0.5u
* --- input pair: w=2u l=0.2u. Small, for kickback: the tail node ns jumps ~0.6 V at each clk
*     edge and couples through Cgs into the 0.5 pF floating summing nodes (w=4u l=0.3u gave
*     13-18 mV of common-mode kick); +-0.5 mV still resolves with a wide margin (no mismatch
*     is simulated here: the comparator's offset is suppressed by the loop gain)
xm1   di1  inp  ns   vdd  sg13_lv_pmos w=2u l=0.2u
xm2   di2  inn  ns   vdd  sg13_lv_pmos w=2u l=0.2u
* --- latch: PMOS cascode-couple pair (sources at di1/di2) and NMOS cross-coupled pair.
*     inp > inn: di1 charges slower, so oa loses and ob goes high.
xm3   oa   ob   di1  vdd  sg13_lv_pmos w=1u   l=0.13u
xm4   ob   oa   di2  vdd  sg13_lv_pmos w=1u   l=0.13u
xm5   oa   ob   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xm6   ob   oa   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
* --- precharge to vss while clk is low (gate clkb); minimum size, symmetric
xr1   di1  clkb vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xr2   di2  clkb vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xr3   oa   clkb vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xr4   ob   clkb vss  vss  sg13_lv_nmos w=0.3u l=0.13u
* --- rst also clears both latch outputs (symmetric, so it adds no offset)
xr5   oa   rst  vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xr6   ob   rst  vss  vss  sg13_lv_nmos w=0.3u l=0.13u

* --- identical NAND2 gates on oa/ob, enabled by clk: equal loads, both in the same state (high)
*     at the start of every decision, so the latch sees no state-dependent Miller load (a NOR SR
*     latch hung directly on oa/ob gave a systematic offset >> 0.5 mV: every decision went to
*     q = 1). clk gating: whatever the StrongARM outputs do once precharge starts never
*     reaches the SR latch. (A flip of q at the falling clk edge, seen first, was the solver's:
*     it vanished with a 2 ns max step. The gating stays; it adds no standby leakage: the
*     output is high in standby with two off NMOS in series.)
xa1p  sb   ob   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.5u
xa2p  sb   clk  vdd  vdd  sg13_lv_pmos w=0.3u  l=0.5u
xa1n  sb   ob   sa   vss  sg13_lv_nmos w=0.3u  l=0.13u
xa2n  sa   clk  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xa3p  rb   oa   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.5u
xa4p  rb   clk  vdd  vdd  sg13_lv_pmos w=0.3u  l=0.5u
xa3n  rb   oa   ra   vss  sg13_lv_nmos w=0.3u  l=0.13u
xa4n  ra   clk  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
* --- rst inverter (NMOS stacked, off in standby and pd)
xa5p  rstb rst  vdd  vdd  sg13_lv_pmos w=0.3u  l=0.5u
xa5n  rstb rst  a5   vss  sg13_lv_nmos w=0.15u l=0.13u
xa6n  a5   rst  vss  vss  sg13_lv_nmos w=0.15u l=0.13u
* --- SR latch (NAND, active-low set/reset): q = NAND(sb, qb), qb = NAND(rb, q, rstb).
*     sb = rb = 1 in precharge: hold. rst: rstb = 0 -> qb = 1 -> q = 0.
*     NMOS in series stacks: a gate with its output high leaks through two or three off
*     devices in series (ff 125 C), not one.
xq1p  q    sb   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.5u
xq2p  q    qb   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.5u
xq1n  q    sb   q1   vss  sg13_lv_nmos w=0.3u  l=0.13u
xq2n  q1   qb   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xb1p  qb   rb   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.5u
xb2p  qb   q    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.5u
xb3p  qb   rstb vdd  vdd  sg13_lv_pmos w=0.3u  l=0.5u
xb1n  qb   rb   b1   vss  sg13_lv_nmos w=0.3u  l=0.13u
xb2n  b1   q    b2   vss  sg13_lv_nmos w=0.3u  l=0.13u
xb3n  b2   rstb vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
.ends cmp
