*=====================================================================
* bias.sp  beta-multiplier current reference and common-mode reference
*=====================================================================
.subckt bias vdd vss pd pdb vbp vbn vbpc vbnc vcm

*--- loop: vbp diode over M2 and R1 -----------------------------------
* M1, M2 and the PMOS pair are series-parallel arrays of unit devices. Their VT mismatch in weak
* inversion moves VBE0 by an amount that does not scale with temperature, so the alpha-trim cannot
* remove it. Sixteen units cut it to a quarter and keep the unit's own threshold, which a single
* w=4u l=16u device does not. Each m group is one mismatch draw with the spread of its mean.
xmp1a p1a  vbp  vdd  vdd  sg13_lv_pmos w=1u    l=4u   m=4    ; 4 x 4 units, unit W/L
xmp1b p1b  vbp  p1a  vdd  sg13_lv_pmos w=1u    l=4u   m=4
xmp1c p1c  vbp  p1b  vdd  sg13_lv_pmos w=1u    l=4u   m=4
xmp1d vbp  vbp  p1c  vdd  sg13_lv_pmos w=1u    l=4u   m=4
xsw1  vbp  pd   n1   vdd  sg13_lv_pmos w=1u    l=0.13u       ; pd switch
xm2c  n1   vbnc n1c  vss  sg13_lv_nmos w=16u   l=0.5u ng=4   ; cascode: M2's VDS off vdd
xm2a  n1c  vbn  m2a  vss  sg13_lv_nmos w=1u    l=4u   m=32   ; 4 x 32 units, 8 x M1's W/L
xm2b  m2a  vbn  m2b  vss  sg13_lv_nmos w=1u    l=4u   m=32
xm2c2 m2b  vbn  m2c  vss  sg13_lv_nmos w=1u    l=4u   m=32
xm2d  m2c  vbn  nr   vss  sg13_lv_nmos w=1u    l=4u   m=32
xr1   nr   vss  vss  rhigh w=0.5u l=138u b=0                  ; sets I_u

*--- loop: mirror into the vbn diode ----------------------------------
xmp2a p2a  vbp  vdd  vdd  sg13_lv_pmos w=1u    l=4u   m=4    ; as xmp1
xmp2b p2b  vbp  p2a  vdd  sg13_lv_pmos w=1u    l=4u   m=4
xmp2c2 p2c vbp  p2b  vdd  sg13_lv_pmos w=1u    l=4u   m=4
xmp2d n2   vbp  p2c  vdd  sg13_lv_pmos w=1u    l=4u   m=4
xsw2  n2   pd   n2s  vdd  sg13_lv_pmos w=1u    l=0.13u       ; pd switch
xmp2c n2s  vbpc vbn  vdd  sg13_lv_pmos w=4u    l=0.5u        ; cascode: xmp2's VSD off vdd
xm1a  vbn  vbn  m1a  vss  sg13_lv_nmos w=1u    l=4u   m=4    ; 4 x 4 units, unit W/L
xm1b  m1a  vbn  m1b  vss  sg13_lv_nmos w=1u    l=4u   m=4
xm1c  m1b  vbn  m1c  vss  sg13_lv_nmos w=1u    l=4u   m=4
xm1d  m1c  vbn  vss  vss  sg13_lv_nmos w=1u    l=4u   m=4

*--- vbnc -------------------------------------------------------------
xmp3  n3   vbp  vdd  vdd  sg13_lv_pmos w=1u    l=4u          ; unit mirror
xsw3  n3   pd   vbnc vdd  sg13_lv_pmos w=1u    l=0.13u       ; pd switch
xm3   vbnc vbnc vss  vss  sg13_lv_nmos w=0.5u  l=16u         ; cascode diode

*--- vbpc -------------------------------------------------------------
xm4p  vbpc vbpc vdd  vdd  sg13_lv_pmos w=0.5u  l=16u         ; cascode diode
xsw4  vbpc pd   n4   vdd  sg13_lv_pmos w=1u    l=0.13u       ; pd switch
xm4c  n4   vbnc n4c  vss  sg13_lv_nmos w=4u    l=0.5u        ; cascode
xm4   n4c  vbn  vss  vss  sg13_lv_nmos w=1u    l=4u          ; unit mirror

*--- vcm replica: VGS(xmf1) + I_u/2 Rcm + VGS(xm5) --------------------
xmp5  n5   vbp  vdd  vdd  sg13_lv_pmos w=1u    l=8u          ; I_u/2
xsw5  n5   pd   vg   vdd  sg13_lv_pmos w=1u    l=0.13u       ; pd switch
xmf1  vg   vg   vcmr vss  sg13_lv_nmos w=2u    l=2u          ; follower replica
xcvg  vg   vss  cap_cmim w=14u l=14u                           ; 0.3 pF: filters I_u's start-up overshoot
xrcm  vcmr ncm  vss  rhigh w=0.5u l=760u b=0                  ; 5.5 R1: vcm 0.38-0.50 V
xm5   ncm  ncm  vss  vss  sg13_lv_nmos w=1u    l=4u          ; weak inversion, CTAT
xcn3  ncm  pd   vss  vss  sg13_lv_nmos w=0.15u l=0.5u        ; -> vss in pd

*--- vcm follower -----------------------------------------------------
* The follower charges the 4 pF on vcm with microamperes at wake-up; I_u/2 alone would take
* longer than WAKE at ss -40 C.
xsf   nf   pd   vdd  vdd  sg13_lv_pmos w=1u    l=0.5u        ; pd switch, low leakage
xmf2  nf   vg   vcm  vss  sg13_lv_nmos w=2u    l=2u          ; follower, I_u/2
xmk   vcm  vbn  vss  vss  sg13_lv_nmos w=1u    l=8u          ; sink, I_u/2
xccm  vcm  vss  cap_cmim w=36u l=36u                           ; 2 pF reservoir
xcn4  vcm  pd   vss  vss  sg13_lv_nmos w=0.15u l=0.5u        ; -> vss in pd

*--- power-down clamps ------------------------------------------------
xcp1  vbp  pdb  vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u
xcp2  vbpc pdb  vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u
xcn1  vbn  pd   vss  vss  sg13_lv_nmos w=0.15u l=0.5u
xcn2  vbnc pd   vss  vss  sg13_lv_nmos w=0.15u l=0.5u

*--- start-up ---------------------------------------------------------
* Mu is 200 um long on purpose: its current follows vdd - vcm and must stay well under I_u at
* 1.32 V and -40 C, where the loop's own current is lowest against it. Mu is a PMOS because an
* lv NMOS with its gate at vdd leaks about 10 nA/um^2 at 125 C.
xmsu  nu   pd   vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u       ; pd switch
xmu   z    vcm  nu   vdd  sg13_lv_pmos w=0.15u l=200u        ; Mu
xmd   z    vbn  vss  vss  sg13_lv_nmos w=1u    l=4u          ; Md, I_u when running
* Mst is two long devices in series: the stack cuts its leakage into vbp at 125 C, and a weak
* pull-down lets I_u overshoot less at start-up.
xmss  vbp  pd   ns   vdd  sg13_lv_pmos w=0.5u  l=0.13u       ; Mst's pd switch
xmst1 ns   z    ns2  vss  sg13_lv_nmos w=0.15u l=4u          ; Mst
xmst2 ns2  z    vss  vss  sg13_lv_nmos w=0.15u l=4u

* vbpc is pulled down too: from power-down it sits at vdd, which holds xmp2c off, and the
* loop would then grow only from leakage.
xmsc  vbpc pd   nsc  vdd  sg13_lv_pmos w=0.5u  l=0.13u       ; pd switch
xmsc1 nsc  z    nsc2 vss  sg13_lv_nmos w=0.15u l=4u
xmsc2 nsc2 z    vss  vss  sg13_lv_nmos w=0.15u l=4u
.ends bias
