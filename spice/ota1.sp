*=====================================================================
* ota1.sp  first-integrator OTA, chopped gain-boosted folded cascode
*=====================================================================
* Every current is a multiple of the bias unit I_u, and every mirror is made of fingers of the
* unit's width. chop = 1 is the straight state. The output choppers sit at the low-impedance
* nodes, so the outputs do not jump when chop toggles between cycles.
.subckt ota1 vdd vss inp inn outp outn vcm vbp vbn vbpc vbnc chop chopb cf1 cf1b cf2 cf2b

*--- input chopper -----------------------------------------------------
* Small gates, because their charge injection and 125 C leakage land on the virtual ground.
xsi1n inp   chop  gp    vss  sg13_lv_nmos  w=0.5u l=0.13u
xsi1p inp   chopb gp    vdd  sg13_lv_pmos  w=0.5u l=0.13u
xsi2n inn   chop  gn    vss  sg13_lv_nmos  w=0.5u l=0.13u
xsi2p inn   chopb gn    vdd  sg13_lv_pmos  w=0.5u l=0.13u
xsi3n inp   chopb gn    vss  sg13_lv_nmos  w=0.5u l=0.13u
xsi3p inp   chop  gn    vdd  sg13_lv_pmos  w=0.5u l=0.13u
xsi4n inn   chopb gp    vss  sg13_lv_nmos  w=0.5u l=0.13u
xsi4p inn   chop  gp    vdd  sg13_lv_pmos  w=0.5u l=0.13u

*--- tail and input pair -----------------------------------------------
xmt   tail  vbp   vdd   vdd  sg13_lv_pmos  w=7u   l=4u   ng=7   ; 7 I_u, no cascode: headroom
xm1   d1    gp    tail  tail sg13_lv_pmos  w=16u  l=1u   ng=4   ; weak inversion, own n-well
xm2   d2    gn    tail  tail sg13_lv_pmos  w=16u  l=1u   ng=4

*--- NMOS sinks, part on vbn and part on the CMFB node ------------------
* Unit fingers at the unit's L, so that the sinks match the vbn diode at every corner. Only 3 of
* the 7 units a side are on cmc, because their gate tunnelling (1.3 pA/um^2 at ff 125 C) flows
* out of the floating cmc node and walks the output CM up between CMFB updates.
xmn1a d1    vbn   vss   vss  sg13_lv_nmos  w=4u   l=4u   ng=4   ; 4 I_u fixed
xmn1b d1    cmc   vss   vss  sg13_lv_nmos  w=3u   l=4u   ng=3   ; 3 I_u on the CMFB
xmn2a d2    vbn   vss   vss  sg13_lv_nmos  w=4u   l=4u   ng=4
xmn2b d2    cmc   vss   vss  sg13_lv_nmos  w=3u   l=4u   ng=3

*--- bottom output chopper ----------------------------------------------
xsb1  d1    chop  s1    vss  sg13_lv_nmos  w=1u   l=0.13u
xsb2  d2    chop  s2    vss  sg13_lv_nmos  w=1u   l=0.13u
xsb3  d1    chopb s2    vss  sg13_lv_nmos  w=1u   l=0.13u
xsb4  d2    chopb s1    vss  sg13_lv_nmos  w=1u   l=0.13u

*--- regulated NMOS cascodes --------------------------------------------
xmc1  outn  gb1   s1    vss  sg13_lv_nmos  w=16u  l=4u   ng=4   ; low VGS keeps gb1 in the boost range
xmc2  outp  gb2   s2    vss  sg13_lv_nmos  w=16u  l=4u   ng=4

*--- fold reference -----------------------------------------------------
* vref = vbnc - VGS(xmrf) rises with temperature as the sinks' saturation voltage does.
* xmrp is stronger than the I_u/2 of xmrs and sits in triode. It only cuts the branch in pd.
xmrp  rd    vbp   vdd   vdd  sg13_lv_pmos  w=1u   l=4u
xmrf  rd    vbnc  vref  vss  sg13_lv_nmos  w=2u   l=2u
xmrs  vref  vbn   vss   vss  sg13_lv_nmos  w=1u   l=8u          ; I_u/2

*--- boost amplifiers ---------------------------------------------------
* Bulk at vdd on purpose: the body effect lifts the tail node and with it the output range.
xmbt1  tb1  vbp   vdd   vdd  sg13_lv_pmos  w=1u   l=8u          ; I_u/2
xmb11  ob1  vref  tb1   vdd  sg13_lv_pmos  w=4u   l=1u
xmb12  gb1  s1    tb1   vdd  sg13_lv_pmos  w=4u   l=1u
xmbl11 ob1  ob1   vss   vss  sg13_lv_nmos  w=2u   l=8u
xmbl12 gb1  ob1   vss   vss  sg13_lv_nmos  w=2u   l=8u
xmbt2  tb2  vbp   vdd   vdd  sg13_lv_pmos  w=1u   l=8u
xmb21  ob2  vref  tb2   vdd  sg13_lv_pmos  w=4u   l=1u
xmb22  gb2  s2    tb2   vdd  sg13_lv_pmos  w=4u   l=1u
xmbl21 ob2  ob2   vss   vss  sg13_lv_nmos  w=2u   l=8u
xmbl22 gb2  ob2   vss   vss  sg13_lv_nmos  w=2u   l=8u
* 200 fF on each boost output keeps the boost loop's crossover below the folding node's pole.
* With the cascode gate alone there it overshot 15 % at ff 125 C.
xcb1   gb1  vss   cap_cmim w=11.5u l=11.5u                       ; 200 fF
xcb2   gb2  vss   cap_cmim w=11.5u l=11.5u

*--- PMOS cascodes ------------------------------------------------------
* W/L = 8 for a low VSG: at ss -40 C the real bias leaves xmp1/xmp2 only 0.09 V with W/L = 2.
* Short L keeps the drain junction on the output small, which sets the gain at 125 C.
xmc3  outn  vbpc  t1    vdd  sg13_lv_pmos  w=4u   l=0.5u
xmc4  outp  vbpc  t2    vdd  sg13_lv_pmos  w=4u   l=0.5u

*--- top output chopper -------------------------------------------------
xst1  u1    chopb t1    vdd  sg13_lv_pmos  w=1u   l=0.13u
xst2  u2    chopb t2    vdd  sg13_lv_pmos  w=1u   l=0.13u
xst3  u1    chop  t2    vdd  sg13_lv_pmos  w=1u   l=0.13u
xst4  u2    chop  t1    vdd  sg13_lv_pmos  w=1u   l=0.13u

*--- PMOS sources -------------------------------------------------------
xmp1  u1    vbp   vdd   vdd  sg13_lv_pmos  w=7u   l=8u   ng=7   ; 3.5 I_u, half the tail
xmp2  u2    vbp   vdd   vdd  sg13_lv_pmos  w=7u   l=8u   ng=7

*--- switched-capacitor CMFB --------------------------------------------
* cs = cc, so the CM error halves every cf1/cf2 cycle. NMOS-only switches, because the PMOS halves'
* junctions to their n-well put about 20 pA each into these floating plates at 125 C. cf1b and
* cf2b are left unused.
xccp  outp  cmc   cap_cmim w=7u l=7u                             ; 75 fF
xccn  outn  cmc   cap_cmim w=7u l=7u
xcsp  ap    bp    cap_cmim w=7u l=7u
xcsn  an    bn    cap_cmim w=7u l=7u

* cf1: sample vcm - vbn
xs1   ap    cf1   vcm   vss  sg13_lv_nmos  w=0.5u l=0.13u        ; passes vcm at ss 1.08 V
xs2   an    cf1   vcm   vss  sg13_lv_nmos  w=0.5u l=0.13u
xs3   bp    cf1   vbn   vss  sg13_lv_nmos  w=0.2u l=0.13u
xs4   bn    cf1   vbn   vss  sg13_lv_nmos  w=0.2u l=0.13u

* cf2: across output and cmc
xs5   ap    cf2   outp  vss  sg13_lv_nmos  w=0.5u l=0.13u        ; passes the output's top at ss
xs6   an    cf2   outn  vss  sg13_lv_nmos  w=0.5u l=0.13u
xs7   bp    cf2   cmc   vss  sg13_lv_nmos  w=0.2u l=0.13u
xs8   bn    cf2   cmc   vss  sg13_lv_nmos  w=0.2u l=0.13u
.ends ota1
