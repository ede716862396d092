* modulator: second-order switched-capacitor incremental delta-sigma modulator of namib-sense.
* Parent: .include the leaves ota1, ota2 and cmp (spice/) before this file.
*
* Ports: vdd vss vbe0 vbe1 vcm vbp vbn vbpc vbnc
*        p1 p1b p1d p1db p2 p2b p2d p2db cf1 cf1b cf2 cf2b cmpclk
*        fb fbb ksel kselb dec decb rst_int rst_intb chop chopb bs
*
* Loop (fully differential; y1 = int1 out, y2 = int2 out, each outp - outn):
*   cycle n, p1: int1 samples (Cs bottom plates on vbe1 | vbe0, Cfb on the DAC level or vss),
*                int2 integrates c*y1[n-1] (its input caps sampled y1 at the end of p2 of n-1),
*                the CIFF summing caps reset to vcm;
*            p2: int1 integrates: y1 += 2 (Cs dVBE - fb Cfb VBE0) / Cint1,
*                int2's input caps and the summing caps follow y1 and y2;
*            slot 15: the comparator sees (Ca1 y1 + Ca2 y2) / Ctot; its bit is fb[n+1].
*   Cs = 12 Cu in both ranges; Cfb = 2 Cu (k1 = 6) or 4 Cu (k2 = 3), the k1 pair inside the k2
*   quad (review R10); ksel doubles only Cfb and Cint1 (second review, case 4), so int1's step per
*   unit of (X - fb) and everything after int1 are the same in both ranges.
*   Cint1 = 16 Cu (k1), 32 Cu (k2): g1 = 2 Cfb VBE0 / Cint1 = VBE0 / 4, i.e. 0.18 V at -40 C and
*   0.12 V at 125 C; y1 peaks at 0.9 g1 (0.16 V differential) over X = 0.2 .. 0.9.
*   int2: c = C2in / Cint2 = 1 Cu / 4 Cu = 1/4, y2 peaks at 1.125 g1 (0.2 V differential).
*   CIFF: Ca1 : Ca2 = 1 : 2, so a1 / (a2 c) = 2: the loop filter is z^-1 (2 - z^-1) / (1 - z^-1)^2
*   and the noise transfer function (1 - z^-1)^2. (Swings from the behavioural loop in
*   model/namib/modulator.py.)
*   DECIDE: dec holds int2 in reset, so the comparator sees y1 alone (R8).
* Switches: bottom-plate sampling. p1/p2 (early) open the top-plate switches, p1d/p2d (late)
*   the bottom-plate ones, so the charge is trapped before the inputs move. Transmission gates
*   mod_tg, 0.3u/0.13u NMOS with 0.6u/0.13u PMOS, on vcm, the virtual grounds and the integrator
*   outputs: small, for charge injection and their off leakage at 125 C (which flows out of the
*   virtual grounds). On the core's nodes (vbe0, vbe1, the DAC level) mod_tgs, 1u/2u: the small
*   gate there was near threshold at ss 1.08 V for VBE of 0.56-0.62 V and left the sampled dVBE
*   1.35 % short at 27 C (the 100 kohm hand estimate held at -40 C only; doc/design-notes.md, 11).
* Power-down: every control low; the PMOS halves are on, the NMOS halves off; the OTAs and the
*   core are unbiased, so no switch carries current.

* ---- transmission gate and NMOS switch ----
.subckt mod_tg a b on onb vdd vss
xn a on  b vss sg13_lv_nmos w=0.3u l=0.13u   ; passes the low half (vss, vcm)
xp a onb b vdd sg13_lv_pmos w=0.6u l=0.13u   ; passes the high half (VBE up to 0.8 V cold)
.ends mod_tg

* sampling gate, on the core's nodes (Cs and Cfb bottom plates, the DAC level): both halves sit near
* threshold at ss 1.08 V for VBE of 0.56-0.62 V, where the 0.3/0.6 um gate left the sampled dVBE 1.35 %
* short of settled at 27 C (doc/design-notes.md, note 11); 1/2 um gives about 3x the conductance. Off,
* each half sees a negative VGS (its source at VBE), so the width adds junction leakage only.
.subckt mod_tgs a b on onb vdd vss
xn a on  b vss sg13_lv_nmos w=1u l=0.13u
xp a onb b vdd sg13_lv_pmos w=2u l=0.13u
.ends mod_tgs

.subckt mod_sn a b on vss
xn a on b vss sg13_lv_nmos w=0.3u l=0.13u    ; to vss only: NMOS alone
.ends mod_sn

* ---- unit capacitor arrays: every unit a separate instance (its own mismatch draw) ----
* Cu = 250 fF: cap_cmim 12.9 um x 12.9 um (about 1.5 fF/um^2). Top plate (PLUS) first.
.subckt cu1 t b
xc t b cap_cmim w=12.9u l=12.9u
.ends cu1
.subckt cu2 t b
x1 t b cu1
x2 t b cu1
.ends cu2
.subckt cu4 t b
x1 t b cu2
x2 t b cu2
.ends cu4
.subckt cu8 t b
x1 t b cu4
x2 t b cu4
.ends cu8
.subckt cu12 t b
x1 t b cu8
x2 t b cu4
.ends cu12
.subckt cu16 t b
x1 t b cu8
x2 t b cu8
.ends cu16

.subckt modulator vdd vss vbe0 vbe1 vcm vbp vbn vbpc vbnc
+ p1 p1b p1d p1db p2 p2b p2d p2db cf1 cf1b cf2 cf2b cmpclk
+ fb fbb ksel kselb dec decb rst_int rst_intb chop chopb bs

* ================= int1 =================
* DAC level: m = VBE0 when fb = 1, vss when fb = 0 (fb changes only in slot 0, both phases off)
xfb1 vbe0 m   fb fbb vdd vss mod_tgs
xfb0 m    vss fbb vss mod_sn

* P side: Cs bottom vbe1 (p1d) -> vbe0 (p2d): +Cs dVBE; Cfb bottom m (p1d) -> vss (p2d): -fb Cfb VBE0
xcsp  tp  bsp cu12                          ; Cs = 12 Cu = 3 pF
xs1p  vbe1 bsp p1d p1db vdd vss mod_tgs
xs2p  vbe0 bsp p2d p2db vdd vss mod_tgs
xcfp  tp  bfp cu2                           ; Cfb, k1 part: 2 Cu
xf1p  m   bfp p1d p1db vdd vss mod_tgs
xf2p  bfp vss p2d vss mod_sn
xcxp  tp  bxp cu2                           ; Cfb, k2 part: 2 more Cu, in parallel when ksel = 1
xx1p  bfp bxp ksel kselb vdd vss mod_tgs
xx0p  bxp vss kselb vss mod_sn
xt1p  vcm tp  p1 p1b vdd vss mod_tg          ; top plate to vcm while sampling
xt2p  tp  ainp p2 p2b vdd vss mod_tg         ; top plate to the virtual ground while integrating
* N side: Cs bottom vbe0 (p1d) -> vbe1 (p2d); Cfb bottom vss (p1d) -> m (p2d)
xcsn  tn  bsn cu12
xs1n  vbe0 bsn p1d p1db vdd vss mod_tgs
xs2n  vbe1 bsn p2d p2db vdd vss mod_tgs
xcfn  tn  bfn cu2
xf1n  bfn vss p1d vss mod_sn
xf2n  m   bfn p2d p2db vdd vss mod_tgs
xcxn  tn  bxn cu2
xx1n  bfn bxn ksel kselb vdd vss mod_tgs
xx0n  bxn vss kselb vss mod_sn
xt1n  vcm tn  p1 p1b vdd vss mod_tg
xt2n  tn  ainn p2 p2b vdd vss mod_tg

* integrating caps: 16 Cu always, 16 Cu more through ksel (k2); top plate on the virtual ground
xiap  ainp aoutn cu16                        ; Cint1 k1 = 16 Cu = 4 pF
xibp  ainp kbp   cu16                        ; Cint1 k2 adds 16 Cu
xkp   kbp  aoutn ksel kselb vdd vss mod_tg
xian  ainn aoutp cu16
xibn  ainn kbn   cu16
xkn   kbn  aoutp ksel kselb vdd vss mod_tg
* reset: OTA1 in unity feedback, both integrating caps emptied (rst_int)
xr1p  ainp aoutn rst_int rst_intb vdd vss mod_tg
xr1n  ainn aoutp rst_int rst_intb vdd vss mod_tg

xota1 vdd vss ainp ainn aoutp aoutn vcm vbp vbn vbpc vbnc chop chopb cf1 cf1b cf2 cf2b ota1

* ================= int2 =================
* input caps sample y1 in p2 (top to vcm) and dump into OTA2 in p1 (bottom to vcm);
* the P-side cap (on y1p) feeds OTA2's inn, so y2 += +c y1
xc2p  t2p b2p cu1                            ; C2in = 1 Cu
xu1p  aoutp b2p p2d p2db vdd vss mod_tg
xu2p  vcm   b2p p1d p1db vdd vss mod_tg
xu3p  vcm   t2p p2  p2b  vdd vss mod_tg
xu4p  t2p   binn p1 p1b  vdd vss mod_tg
xc2n  t2n b2n cu1
xu1n  aoutn b2n p2d p2db vdd vss mod_tg
xu2n  vcm   b2n p1d p1db vdd vss mod_tg
xu3n  vcm   t2n p2  p2b  vdd vss mod_tg
xu4n  t2n   binp p1 p1b  vdd vss mod_tg
xi2p  binp boutn cu4                         ; Cint2 = 4 Cu = 1 pF
xi2n  binn boutp cu4
* reset by rst_int, and held by dec through DECIDE (two gates in parallel: no logic needed)
xr2p  binp boutn rst_int rst_intb vdd vss mod_tg
xr2n  binn boutp rst_int rst_intb vdd vss mod_tg
xd2p  binp boutn dec decb vdd vss mod_tg
xd2n  binn boutp dec decb vdd vss mod_tg

xota2 vdd vss binp binn boutp boutn vcm vbp vbn cf1 cf1b cf2 cf2b ota2

* ================= CIFF sum and comparator =================
* Ca1 = 1 Cu from y1, Ca2 = 2 Cu from y2: tops reset to vcm in p1, bottoms on vcm in p1d and on
* the integrator outputs in p2d (through slot 15, where the comparator decides)
xa1p  cinp s1p cu1
xa2p  cinp s2p cu2
xv1p  aoutp s1p p2d p2db vdd vss mod_tg
xv2p  boutp s2p p2d p2db vdd vss mod_tg
xw1p  vcm   s1p p1d p1db vdd vss mod_tg
xw2p  vcm   s2p p1d p1db vdd vss mod_tg
xz1p  vcm  cinp p1 p1b vdd vss mod_tg
xa1n  cinn s1n cu1
xa2n  cinn s2n cu2
xv1n  aoutn s1n p2d p2db vdd vss mod_tg
xv2n  boutn s2n p2d p2db vdd vss mod_tg
xw1n  vcm   s1n p1d p1db vdd vss mod_tg
xw2n  vcm   s2n p1d p1db vdd vss mod_tg
xz1n  vcm  cinn p1 p1b vdd vss mod_tg

xcmp  vdd vss cinp cinn cmpclk rst_int bs bsb cmp

* vcm decoupling: 8 Cu = 2 pF (the bias block has 2 pF more)
xcvcm vcm vss cu8
.ends modulator
