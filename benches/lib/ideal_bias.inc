*=====================================================================
* ideal_bias.inc  bias contract with ideal current sources
*=====================================================================
* spice/bias.sp must give the same gate voltages at the same corner and temperature, because it
* feeds its own I_u into these same diode-connected devices. I_u is 150 nA at every corner here.
.subckt ideal_bias vdd vss vbp vbn vbpc vbnc vcm
.param iu=150n

*--- unit diodes -----------------------------------------------------
ip    vbp   vss   {iu}
xmp   vbp   vbp   vdd   vdd   sg13_lv_pmos  w=1u    l=4u                 ; unit PMOS
in    vdd   vbn   {iu}
xmn   vbn   vbn   vss   vss   sg13_lv_nmos  w=1u    l=4u                 ; unit NMOS

*--- cascode diodes --------------------------------------------------
ipc   vbpc  vss   {iu}
xmpc  vbpc  vbpc  vdd   vdd   sg13_lv_pmos  w=0.5u  l=16u
inc   vdd   vbnc  {iu}
xmnc  vbnc  vbnc  vss   vss   sg13_lv_nmos  w=0.5u  l=16u

*--- common mode -----------------------------------------------------
vcm   vcm   vss   0.45
.ends ideal_bias
