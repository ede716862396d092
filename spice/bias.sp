*=====================================================================
* bias.sp  PTAT current reference and common-mode reference
*=====================================================================
.subckt bias vdd vss pd pdb vbp vbn vbpc vbnc vcm

*--- loop: vbp diode over Q2 and R1 -----------------------------------
* I_u = UT ln 8 / R1 from the npn pair, so I_u is PTAT over the nearly flat rppd. The pair's
* area mismatch then moves the core's VBE0 by a PTAT amount, which the alpha-trim removes. vbp is
* taken at the cascode's drain, so xmp1 and xmp6 see the same VSD.
xmp1  n1   vbp  vdd  vdd  sg13_lv_pmos w=4u    l=16u         ; unit W/L, 16 x area
xmp1c n1c  vbpc n1   vdd  sg13_lv_pmos w=4u    l=0.5u        ; cascode
xsw1  n1c  pd   vbp  vdd  sg13_lv_pmos w=1u    l=0.13u       ; pd switch
xq20  vbp  vq   ne2  vss  npn13G2      Nx=1    selft=0       ; Q2, 8 separate emitters
xq21  vbp  vq   ne2  vss  npn13G2      Nx=1    selft=0
xq22  vbp  vq   ne2  vss  npn13G2      Nx=1    selft=0
xq23  vbp  vq   ne2  vss  npn13G2      Nx=1    selft=0
xq24  vbp  vq   ne2  vss  npn13G2      Nx=1    selft=0
xq25  vbp  vq   ne2  vss  npn13G2      Nx=1    selft=0
xq26  vbp  vq   ne2  vss  npn13G2      Nx=1    selft=0
xq27  vbp  vq   ne2  vss  npn13G2      Nx=1    selft=0
xr1   ne2  vss  vss  rppd  w=0.5u l=1175u b=0                 ; sets I_u, +170 ppm/K

*--- loop: mirror into the Q1 diode -----------------------------------
xmp6  n6   vbp  vdd  vdd  sg13_lv_pmos w=4u    l=16u         ; as xmp1
xmp6c n6c  vbpc n6   vdd  sg13_lv_pmos w=4u    l=0.5u        ; cascode
xsw6  n6c  pd   vq   vdd  sg13_lv_pmos w=1u    l=0.13u       ; pd switch
xq1   vq   vq   vss  vss  npn13G2      Nx=1    selft=0       ; Q1

*--- vbn diode --------------------------------------------------------
xmp2  n2   vbp  vdd  vdd  sg13_lv_pmos w=1u    l=4u          ; unit mirror
xsw2  n2   pd   n2s  vdd  sg13_lv_pmos w=1u    l=0.13u       ; pd switch
xmp2c n2s  vbpc vbn  vdd  sg13_lv_pmos w=4u    l=0.5u        ; cascode: xmp2's VSD off vdd
xmn1  vbn  vbn  vss  vss  sg13_lv_nmos w=1u    l=4u          ; unit NMOS diode

*--- vbnc -------------------------------------------------------------
xmp3  n3   vbp  vdd  vdd  sg13_lv_pmos w=1u    l=4u          ; unit mirror
xsw3  n3   pd   vbnc vdd  sg13_lv_pmos w=1u    l=0.13u       ; pd switch
xm3   vbnc vbnc vss  vss  sg13_lv_nmos w=0.5u  l=16u         ; cascode diode

*--- vbpc -------------------------------------------------------------
xm4p  vbpc vbpc vdd  vdd  sg13_lv_pmos w=0.5u  l=16u         ; cascode diode
xsw4  vbpc pd   n4   vdd  sg13_lv_pmos w=1u    l=0.13u       ; pd switch
xm4c  n4   vbnc n4c  vss  sg13_lv_nmos w=4u    l=0.5u        ; cascode
xm4   n4c  vbn  vss  vss  sg13_lv_nmos w=1u    l=4u          ; unit mirror

*--- vcm replica: VGS(xmf1) + VGS(xm5) -------------------------------
* xm5 is long enough to sit above its zero-TC point, so vcm rises about 0.1 V from -40 to 125 C
* under a PTAT I_u, and stays low enough at ss -40 C for the NMOS switches on vcm.
xmp5  n5   vbp  vdd  vdd  sg13_lv_pmos w=1u    l=8u          ; I_u/2
xsw5  n5   pd   vg   vdd  sg13_lv_pmos w=1u    l=0.13u       ; pd switch
xmf1  vg   vg   vcmr vss  sg13_lv_nmos w=2u    l=2u          ; follower replica
xcvg  vg   vss  cap_cmim w=14u l=14u                           ; 0.3 pF: filters I_u's start-up overshoot
xm5   vcmr vcmr vss  vss  sg13_lv_nmos w=0.5u  l=128u        ; vcm 0.40-0.52 V
xcn3  vcmr pd   vss  vss  sg13_lv_nmos w=0.15u l=0.5u        ; -> vss in pd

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
* The vq clamp is long: at 0.5 um a low-threshold sample leaked tens of nA out of Q1 at ff 125 C,
* which took I_u off PTAT there and left VBE0 outside the alpha-trim.
xcn5  vq   pd   vss  vss  sg13_lv_nmos w=0.15u l=8u          ; long: leakage out of Q1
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

* vbpc is pulled down too: from power-down it sits at vdd, which holds the loop's cascodes off,
* and the loop would then grow only from leakage.
xmsc  vbpc pd   nsc  vdd  sg13_lv_pmos w=0.5u  l=0.13u       ; pd switch
xmsc1 nsc  z    nsc2 vss  sg13_lv_nmos w=0.15u l=4u
xmsc2 nsc2 z    vss  vss  sg13_lv_nmos w=0.15u l=4u
.ends bias
