* ideal_bias: the bias contract of namib-sense, with ideal current sources (benches only).
* spice/bias.sp must give the same four gate voltages at the same corner and temperature,
* because it feeds its own current I_u into these same diode-connected devices.
*   vbp  : unit PMOS sg13_lv_pmos w=1u l=4u, source at vdd, diode-connected, carrying I_u
*   vbn  : unit NMOS sg13_lv_nmos w=1u l=4u, source at vss, diode-connected, carrying I_u
*   vbpc : PMOS cascode bias, sg13_lv_pmos w=0.5u l=16u diode-connected to vdd, carrying I_u
*   vbnc : NMOS cascode bias, sg13_lv_nmos w=0.5u l=16u diode-connected to vss, carrying I_u
*   vcm  : common-mode reference of both integrators and the comparator, 0.45 V here
* I_u = 150 nA at every corner in this ideal copy; the real bias is PTAT-like and is documented there.
.subckt ideal_bias vdd vss vbp vbn vbpc vbnc vcm
.param iu=150n
ip  vbp  vss {iu}
xmp vbp  vbp  vdd vdd sg13_lv_pmos w=1u   l=4u
in  vdd  vbn  {iu}
xmn vbn  vbn  vss vss sg13_lv_nmos w=1u   l=4u
ipc vbpc vss  {iu}
xmpc vbpc vbpc vdd vdd sg13_lv_pmos w=0.5u l=16u
inc vdd  vbnc {iu}
xmnc vbnc vbnc vss vss sg13_lv_nmos w=0.5u l=16u
vcm vcm vss 0.45
.ends ideal_bias
