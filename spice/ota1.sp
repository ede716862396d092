* ota1: first-integrator OTA of namib-sense (IHP SG13G2, sg13_lv MOS, cap_cmim).
* Fully differential folded cascode, PMOS input pair, regulated (gain-boosted) NMOS cascodes,
* input chopper (transmission gates), output chopper at the low-impedance nodes (folding nodes
* and PMOS cascode sources), switched-capacitor common-mode feedback on cf1/cf2.
*
* Currents, all mirrored from the bias contract (I_u = 150 nA, benches/lib/ideal_bias.inc):
*   tail 7 I_u = 1.05 uA; each output branch 3.5 I_u = 0.525 uA (half the tail, so the
*   output slews symmetrically and no cascode is starved on a full step); each NMOS sink
*   1.05 uA; fold reference 75 nA; two boost amplifiers 75 nA each.
*   Total 2.35 uA at tt 27 C (budget 2.0 uA: 6 I_u of tail would give 2.0 uA but leaves the
*   k2 step at ff 125 C at 10 uV instead of 5 uV; see doc/notes/ota1.md).
* Chopping: chop = 1 is the straight state (inp -> xm1). The input chopper swaps the inputs;
*   the output choppers swap the folding nodes (pair + sinks) between the NMOS cascodes and
*   the PMOS sources between the PMOS cascodes, so the offsets of the pair, the sinks and
*   the PMOS sources are modulated and the signal is not. The outputs sit behind the
*   cascodes and do not jump when chop toggles (chop/chopb change only between cycles).
* Power-down: vbp, vbpc at vdd turn off every PMOS at the top of every branch (tail, both
*   output branches, fold reference, both boost tails); vbn, vbnc at vss. All controls low:
*   the NMOS halves of the switches are off, the PMOS halves on, joining only bias or
*   high-impedance nodes. 10 nA from vdd at ff 1.32 V 125 C.
* Common mode: inputs and outputs at vcm = 0.45 V. The whole NMOS sink is on the CMFB node
*   cmc; the SC CMFB's reference is vbn, the gate of a unit NMOS, so cmc sits near vbn; the
*   sinks are sized (W/L per I_u as the unit) so that out_cm - vcm = cmc - vbn stays small.

.subckt ota1 vdd vss inp inn outp outn vcm vbp vbn vbpc vbnc chop chopb cf1 cf1b cf2 cf2b

* ---- input chopper: transmission gates 0.5u/0.13u (small charge injection and leakage
*      onto the integrator's virtual ground); chop = 1 straight, chopb = 1 crossed
xsi1n inp chop  gp vss sg13_lv_nmos w=0.5u l=0.13u
xsi1p inp chopb gp vdd sg13_lv_pmos w=0.5u l=0.13u
xsi2n inn chop  gn vss sg13_lv_nmos w=0.5u l=0.13u
xsi2p inn chopb gn vdd sg13_lv_pmos w=0.5u l=0.13u
xsi3n inp chopb gn vss sg13_lv_nmos w=0.5u l=0.13u
xsi3p inp chop  gn vdd sg13_lv_pmos w=0.5u l=0.13u
xsi4n inn chopb gp vss sg13_lv_nmos w=0.5u l=0.13u
xsi4p inn chop  gp vdd sg13_lv_pmos w=0.5u l=0.13u

* ---- tail: 7 unit PMOS (1u/4u fingers, as the bias unit) -> 1.05 uA. No cascode: at ss
*      -40 C 1.08 V its V_SD is 0.24 V (V_DSsat 0.12 V)
xmt  tail vbp vdd vdd sg13_lv_pmos w=7u l=4u ng=7

* ---- input pair: W/L = 16, weak inversion (gm ~ I/(n UT), ~15 uS at tt); bulk tied to the
*      common source (own n-well): no body effect, lower VSG, more V_SD for the tail
xm1  d1 gp tail tail sg13_lv_pmos w=16u l=1u ng=4
xm2  d2 gn tail tail sg13_lv_pmos w=16u l=1u ng=4

* ---- NMOS sinks, 1.05 uA a side in two halves, all on the CMFB node cmc. L = 12u for
*      output resistance (the kit's lv NMOS has V_A of only ~2-3 V at these currents);
*      W = 6.6u (W/L per I_u a little below the unit's: the long device is the stronger)
*      centres the output common mode on vcm: out_cm - vcm = cmc - vbn = +1 / -12 / +14 mV
*      at tt / ss / ff
xmn1a d1 cmc vss vss sg13_lv_nmos w=6.6u l=12u ng=3
xmn1b d1 cmc vss vss sg13_lv_nmos w=6.6u l=12u ng=3
xmn2a d2 cmc vss vss sg13_lv_nmos w=6.6u l=12u ng=3
xmn2b d2 cmc vss vss sg13_lv_nmos w=6.6u l=12u ng=3

* ---- bottom output chopper at the folding nodes (low impedance, 0.12-0.21 V: NMOS switches
*      with the gate at vdd are strongly on). straight: d1->s1, d2->s2; crossed: d1->s2, d2->s1
xsb1 d1 chop  s1 vss sg13_lv_nmos w=1u l=0.13u
xsb2 d2 chop  s2 vss sg13_lv_nmos w=1u l=0.13u
xsb3 d1 chopb s2 vss sg13_lv_nmos w=1u l=0.13u
xsb4 d2 chopb s1 vss sg13_lv_nmos w=1u l=0.13u

* ---- NMOS cascodes, regulated. With plain cascodes the OTA gave 55 dB: with 0.45 V of
*      output common mode, sink and cascode get 0.12-0.3 V of V_DS each, where the kit's lv
*      NMOS has gm/gds of 20-60 even at L = 16u. A boost amplifier a side holds the folding
*      node at vref: R_out(NMOS side) ~ A_b * gm_c*ro_c * R_fold. W/L = 4 (16u/4u): low VGS,
*      so the gate (fold + VGS, 0.29-0.40 V) stays inside the boost amplifier's output range
xmc1 outn gb1 s1 vss sg13_lv_nmos w=16u l=4u ng=4
xmc2 outp gb2 s2 vss sg13_lv_nmos w=16u l=4u ng=4

* ---- fold reference vref = vbnc - VGS(follower xmrf) = 0.13 / 0.17 / 0.23 V (ss/tt/ff):
*      it rises with temperature as the sinks' saturation voltage does (~4 UT). 75 nA set by
*      xmrs (half a unit); the top PMOS (a unit, 150 nA) is the stronger, sits in triode and
*      is there to cut the branch in power-down
xmrp rd   vbp  vdd  vdd sg13_lv_pmos w=1u l=4u
xmrf rd   vbnc vref vss sg13_lv_nmos w=2u l=2u
xmrs vref vbn  vss  vss sg13_lv_nmos w=1u l=8u

* ---- boost amplifiers, one a side: PMOS pair (bulk at vdd: the body effect raises the tail
*      node, and with it the output range), NMOS mirror load (L = 8u for gain), 75 nA tail
*      (1u/8u, half a unit). Inverting from the folding node (gate of xmb*2) to the cascode
*      gate. Gain ~35-40; unity gain ~0.5 MHz into the cascode gate, above the main loop's
*      0.3-0.5 MHz, so the boost doublet settles within ~1 us
xmbt1  tb1 vbp  vdd vdd sg13_lv_pmos w=1u l=8u
xmb11  ob1 vref tb1 vdd sg13_lv_pmos w=4u l=1u
xmb12  gb1 s1   tb1 vdd sg13_lv_pmos w=4u l=1u
xmbl11 ob1 ob1  vss vss sg13_lv_nmos w=2u l=8u
xmbl12 gb1 ob1  vss vss sg13_lv_nmos w=2u l=8u
xmbt2  tb2 vbp  vdd vdd sg13_lv_pmos w=1u l=8u
xmb21  ob2 vref tb2 vdd sg13_lv_pmos w=4u l=1u
xmb22  gb2 s2   tb2 vdd sg13_lv_pmos w=4u l=1u
xmbl21 ob2 ob2  vss vss sg13_lv_nmos w=2u l=8u
xmbl22 gb2 ob2  vss vss sg13_lv_nmos w=2u l=8u

* ---- PMOS cascodes, gate vbpc. Small (1u/0.5u, W/L = 2): at 125 C the drain junction on
*      the output limits the gain (4u/1u gave 78 dB at ff, 1u/0.5u 80+ dB); their source
*      node sits 0.18-0.24 V below vdd
xmc3 outn vbpc t1 vdd sg13_lv_pmos w=1u l=0.5u
xmc4 outp vbpc t2 vdd sg13_lv_pmos w=1u l=0.5u

* ---- top output chopper at the PMOS cascode sources (vdd - 0.2 V: PMOS switches, on with
*      the gate low). straight (gate chopb): u1->t1, u2->t2; crossed (gate chop)
xst1 u1 chopb t1 vdd sg13_lv_pmos w=1u l=0.13u
xst2 u2 chopb t2 vdd sg13_lv_pmos w=1u l=0.13u
xst3 u1 chop  t2 vdd sg13_lv_pmos w=1u l=0.13u
xst4 u2 chop  t1 vdd sg13_lv_pmos w=1u l=0.13u

* ---- PMOS sources of the output branches: 3.5 units each -> 0.525 uA; L = 8u (W/L per I_u
*      half the unit's, same VSG) for output resistance
xmp1 u1 vbp vdd vdd sg13_lv_pmos w=7u l=8u ng=7
xmp2 u2 vbp vdd vdd sg13_lv_pmos w=7u l=8u ng=7

* ---- SC CMFB (Choksi-Carley). cc (7u x 7u, 75 fF) from each output to cmc; cs (the same)
*      charged to vcm - vbn on cf1, put across output - cmc on cf2, so in equilibrium
*      out_cm - cmc = vcm - vbn. The CM error halves every cf1/cf2 cycle (cs = cc; with
*      cs = cc/2 the start-up from zero took ~40 us at the slot rate, now ~25 us); they add
*      ~0.11-0.15 pF a side to the 1 pF load. Switches at minimum width (0.2u): their
*      junctions on the output cost gain at 125 C
xccp outp cmc cap_cmim w=7u l=7u
xccn outn cmc cap_cmim w=7u l=7u
xcsp ap bp cap_cmim w=7u l=7u
xcsn an bn cap_cmim w=7u l=7u
* cf1: ap, an -> vcm; bp, bn -> vbn
xs1n  ap cf1  vcm vss sg13_lv_nmos w=0.2u l=0.13u
xs1p  ap cf1b vcm vdd sg13_lv_pmos w=0.2u l=0.13u
xs2n  an cf1  vcm vss sg13_lv_nmos w=0.2u l=0.13u
xs2p  an cf1b vcm vdd sg13_lv_pmos w=0.2u l=0.13u
xs3n  bp cf1  vbn vss sg13_lv_nmos w=0.2u l=0.13u
xs3p  bp cf1b vbn vdd sg13_lv_pmos w=0.2u l=0.13u
xs4n  bn cf1  vbn vss sg13_lv_nmos w=0.2u l=0.13u
xs4p  bn cf1b vbn vdd sg13_lv_pmos w=0.2u l=0.13u
* cf2: ap -> outp, an -> outn; bp, bn -> cmc
xs5n  ap cf2  outp vss sg13_lv_nmos w=0.2u l=0.13u
xs5p  ap cf2b outp vdd sg13_lv_pmos w=0.2u l=0.13u
xs6n  an cf2  outn vss sg13_lv_nmos w=0.2u l=0.13u
xs6p  an cf2b outn vdd sg13_lv_pmos w=0.2u l=0.13u
xs7n  bp cf2  cmc  vss sg13_lv_nmos w=0.2u l=0.13u
xs7p  bp cf2b cmc  vdd sg13_lv_pmos w=0.2u l=0.13u
xs8n  bn cf2  cmc  vss sg13_lv_nmos w=0.2u l=0.13u
xs8p  bn cf2b cmc  vdd sg13_lv_pmos w=0.2u l=0.13u
.ends ota1
