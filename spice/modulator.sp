*=====================================================================
* modulator.sp  second-order incremental switched-capacitor modulator
*=====================================================================
* The leaves ota1, ota2 and cmp must be included before this file. Sampling is bottom-plate:
* p1 and p2 open the top-plate switches before p1d and p2d open the bottom-plate ones, so the
* charge is trapped before the inputs move.

*--- transmission gates and NMOS switch ------------------------------
* mod_tg is small, for its charge injection and its off leakage out of the virtual grounds at 125 C.
.subckt mod_tg a b on onb vdd vss
xn    a on  b vss sg13_lv_nmos w=0.3u l=0.13u  ; passes the low half (vss, vcm)
xp    a onb b vdd sg13_lv_pmos w=0.6u l=0.13u  ; passes the high half (VBE up to 0.8 V cold)
.ends mod_tg

* mod_tgs samples the core's nodes. It is 1/2 um, because a smaller gate is near threshold at
* ss 1.08 V for VBE of 0.56-0.62 V and leaves the sampled dVBE short. Off, each half sees a
* negative VGS (its source at VBE), so the width adds junction leakage only.
.subckt mod_tgs a b on onb vdd vss
xn    a on  b vss sg13_lv_nmos w=1u l=0.13u
xp    a onb b vdd sg13_lv_pmos w=2u l=0.13u
.ends mod_tgs

.subckt mod_sn a b on vss
xn    a on b vss sg13_lv_nmos w=0.3u l=0.13u  ; to vss only, NMOS alone
.ends mod_sn

*--- unit capacitor arrays -------------------------------------------
* Every unit is a separate instance with its own mismatch draw. Top plate (PLUS) first.
.subckt cu1 t b
xc    t b cap_cmim w=12.9u l=12.9u  ; Cu = 250 fF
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

*=== int1 ============================================================

*--- DAC level -------------------------------------------------------
* m is VBE0 for fb = 1 and vss for fb = 0. fb changes only in slot 0, with both phases off.
xfb1  vbe0 m   fb  fbb vdd vss mod_tgs
xfb0  m    vss fbb vss mod_sn

*--- sampling caps, P side -------------------------------------------
* Cs bottom from vbe1 (p1d) to vbe0 (p2d) gives +Cs dVBE, and Cfb bottom from m (p1d) to vss
* (p2d) gives -fb Cfb VBE0. ksel doubles Cfb and Cint1 only, so that int1's step per unit of
* (X - fb) and everything after int1 are the same in both ranges.
xcsp  tp   bsp  cu12                         ; Cs = 12 Cu
xs1p  vbe1 bsp  p1d   p1db  vdd vss mod_tgs
xs2p  vbe0 bsp  p2d   p2db  vdd vss mod_tgs
xcfp  tp   bfp  cu2                          ; Cfb k1 = 2 Cu
xf1p  m    bfp  p1d   p1db  vdd vss mod_tgs
xf2p  bfp  vss  p2d   vss   mod_sn
xcxp  tp   bxp  cu2                          ; 2 Cu more for k2
xx1p  bfp  bxp  ksel  kselb vdd vss mod_tgs
xx0p  bxp  vss  kselb vss   mod_sn
xt1p  vcm  tp   p1    p1b   vdd vss mod_tg   ; top plate to vcm, sampling
xt2p  tp   ainp p2    p2b   vdd vss mod_tg   ; top plate to virtual ground

*--- sampling caps, N side -------------------------------------------
xcsn  tn   bsn  cu12
xs1n  vbe0 bsn  p1d   p1db  vdd vss mod_tgs
xs2n  vbe1 bsn  p2d   p2db  vdd vss mod_tgs
xcfn  tn   bfn  cu2
xf1n  bfn  vss  p1d   vss   mod_sn
xf2n  m    bfn  p2d   p2db  vdd vss mod_tgs
xcxn  tn   bxn  cu2
xx1n  bfn  bxn  ksel  kselb vdd vss mod_tgs
xx0n  bxn  vss  kselb vss   mod_sn
xt1n  vcm  tn   p1    p1b   vdd vss mod_tg
xt2n  tn   ainn p2    p2b   vdd vss mod_tg

*--- integrating caps and reset --------------------------------------
xiap  ainp aoutn cu16                             ; Cint1 k1 = 16 Cu
xibp  ainp kbp   cu16                             ; 16 Cu more for k2
xkp   kbp  aoutn ksel    kselb    vdd vss mod_tg
xian  ainn aoutp cu16
xibn  ainn kbn   cu16
xkn   kbn  aoutp ksel    kselb    vdd vss mod_tg
xr1p  ainp aoutn rst_int rst_intb vdd vss mod_tg  ; OTA1 in unity feedback
xr1n  ainn aoutp rst_int rst_intb vdd vss mod_tg

xota1 vdd vss ainp ainn aoutp aoutn vcm vbp vbn vbpc vbnc chop chopb cf1 cf1b cf2 cf2b ota1

*=== int2 ============================================================

*--- input caps ------------------------------------------------------
* They sample y1 in p2 and dump into OTA2 in p1. The P-side cap (on y1p) feeds OTA2's inn, so
* y2 follows +y1.
xc2p  t2p   b2p  cu1                      ; C2in = 1 Cu
xu1p  aoutp b2p  p2d p2db vdd vss mod_tg
xu2p  vcm   b2p  p1d p1db vdd vss mod_tg
xu3p  vcm   t2p  p2  p2b  vdd vss mod_tg
xu4p  t2p   binn p1  p1b  vdd vss mod_tg
xc2n  t2n   b2n  cu1
xu1n  aoutn b2n  p2d p2db vdd vss mod_tg
xu2n  vcm   b2n  p1d p1db vdd vss mod_tg
xu3n  vcm   t2n  p2  p2b  vdd vss mod_tg
xu4n  t2n   binp p1  p1b  vdd vss mod_tg

*--- integrating caps and reset --------------------------------------
* dec holds int2 in reset through DECIDE, so that the comparator sees y1 alone. Its gates sit in
* parallel with the rst_int ones, so no logic is needed.
xi2p  binp boutn cu4                              ; Cint2 = 4 Cu
xi2n  binn boutp cu4
xr2p  binp boutn rst_int rst_intb vdd vss mod_tg
xr2n  binn boutp rst_int rst_intb vdd vss mod_tg
xd2p  binp boutn dec     decb     vdd vss mod_tg
xd2n  binn boutp dec     decb     vdd vss mod_tg

xota2 vdd vss binp binn boutp boutn vcm vbp vbn cf1 cf1b cf2 cf2b ota2

*=== CIFF sum and comparator =========================================

*--- feedforward caps ------------------------------------------------
* Tops reset to vcm in p1, bottoms on vcm in p1d and on the integrator outputs in p2d, which
* lasts through slot 15, where the comparator decides.
xa1p  cinp  s1p  cu1                      ; Ca1 = 1 Cu, from y1
xa2p  cinp  s2p  cu2                      ; Ca2 = 2 Cu, from y2
xv1p  aoutp s1p  p2d p2db vdd vss mod_tg
xv2p  boutp s2p  p2d p2db vdd vss mod_tg
xw1p  vcm   s1p  p1d p1db vdd vss mod_tg
xw2p  vcm   s2p  p1d p1db vdd vss mod_tg
xz1p  vcm   cinp p1  p1b  vdd vss mod_tg
xa1n  cinn  s1n  cu1
xa2n  cinn  s2n  cu2
xv1n  aoutn s1n  p2d p2db vdd vss mod_tg
xv2n  boutn s2n  p2d p2db vdd vss mod_tg
xw1n  vcm   s1n  p1d p1db vdd vss mod_tg
xw2n  vcm   s2n  p1d p1db vdd vss mod_tg
xz1n  vcm   cinn p1  p1b  vdd vss mod_tg

xcmp  vdd vss cinp cinn cmpclk rst_int bs bsb cmp

*--- vcm decoupling --------------------------------------------------
xcvcm vcm vss cu8  ; 2 pF, with 2 pF more in the bias
.ends modulator
