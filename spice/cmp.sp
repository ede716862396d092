*=====================================================================
* cmp.sp  PMOS-input StrongARM comparator with NAND SR latch
*=====================================================================
.subckt cmp vdd vss inp inn clk rst q qb

*--- clock inverter ---------------------------------------------------
* Logic PMOS here and below use L = 0.5u, because a minimum-L lv PMOS leaks ~18 nA/um at ff 125 C
* and a long one ~1 nA/um. The lv NMOS is not helped by L, so it is stacked where it is off in standby.
xi1p  clkb clk  vdd  vdd  sg13_lv_pmos w=0.5u  l=0.5u
xi1n  clkb clk  i1   vss  sg13_lv_nmos w=0.15u l=0.13u
xi2n  i1   clk  vss  vss  sg13_lv_nmos w=0.15u l=0.13u

*--- tail and input pair ----------------------------------------------
* PMOS inputs, because the inputs sit at 0.35-0.55 V and an lv NMOS pair with the tail switch in
* series would be below threshold at ss -40 C. The pair is small, because the tail node jumps about
* 0.6 V at each clk edge and couples through Cgs into the floating summing nodes.
xmt   ns   clkb vdd  vdd  sg13_lv_pmos w=1u    l=0.5u        ; a few uA, L for off leakage
xm1   di1  inp  ns   vdd  sg13_lv_pmos w=2u    l=0.2u        ; small for kickback
xm2   di2  inn  ns   vdd  sg13_lv_pmos w=2u    l=0.2u

*--- latch ------------------------------------------------------------
* inp > inn: di1 charges slower, so oa loses and ob goes high
xm3   oa   ob   di1  vdd  sg13_lv_pmos w=1u    l=0.13u
xm4   ob   oa   di2  vdd  sg13_lv_pmos w=1u    l=0.13u
xm5   oa   ob   vss  vss  sg13_lv_nmos w=0.5u  l=0.13u
xm6   ob   oa   vss  vss  sg13_lv_nmos w=0.5u  l=0.13u

*--- precharge to vss while clk is low --------------------------------
xr1   di1  clkb vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xr2   di2  clkb vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xr3   oa   clkb vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xr4   ob   clkb vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

*--- rst clears both latch outputs ------------------------------------
* Symmetric, so it adds no offset, and it wins even if it overlaps clk.
xr5   oa   rst  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xr6   ob   rst  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

*--- clk-gated NAND2s on oa and ob ------------------------------------
* Identical gates, both high at the start of every decision, so the latch sees equal loads with no
* state-dependent Miller part. The clk gating keeps precharge away from the SR latch.
xa1p  sb   ob   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.5u
xa2p  sb   clk  vdd  vdd  sg13_lv_pmos w=0.3u  l=0.5u
xa1n  sb   ob   sa   vss  sg13_lv_nmos w=0.3u  l=0.13u
xa2n  sa   clk  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xa3p  rb   oa   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.5u
xa4p  rb   clk  vdd  vdd  sg13_lv_pmos w=0.3u  l=0.5u
xa3n  rb   oa   ra   vss  sg13_lv_nmos w=0.3u  l=0.13u
xa4n  ra   clk  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

*--- rst inverter -----------------------------------------------------
xa5p  rstb rst  vdd  vdd  sg13_lv_pmos w=0.3u  l=0.5u
xa5n  rstb rst  a5   vss  sg13_lv_nmos w=0.15u l=0.13u        ; stacked: off in standby
xa6n  a5   rst  vss  vss  sg13_lv_nmos w=0.15u l=0.13u

*--- SR latch: q = NAND(sb, qb), qb = NAND(rb, q, rstb) ---------------
* q = 1 when inp > inn. rst forces qb = 1, q = 0.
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
