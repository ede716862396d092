*=====================================================================
* ota2.sp  second-integrator OTA with switched-capacitor CMFB
*=====================================================================
.subckt ota2 vdd vss inp inn outp outn vcm vbp vbn cf1 cf1b cf2 cf2b

*--- tail ------------------------------------------------------------
* vbp at vdd turns the tail off in power-down, so no branch conducts while cmc floats.
xmt   ns   vbp  vdd  vdd  sg13_lv_pmos  w=2u   l=4u           ; 2 I_u, unit L

*--- input pair ------------------------------------------------------
* W/L = 1: the pair's VSG must leave the high output 0.1 V of swing in saturation at ff 125 C,
* where I_u is lowest against the leakage, and still give the tail 0.2 V of VDS at ss -40 C 1.08 V.
* L is 8u, because with cascoded sinks the pair's gds sets A0, and 64 um^2 of gate a side keeps
* the feedback factor. The bulk is on the common source (own n-well).
xm1   outn inp  ns   ns   sg13_lv_pmos  w=8u   l=8u    ng=2   ; inp drives outn
xm2   outp inn  ns   ns   sg13_lv_pmos  w=8u   l=8u    ng=2

*--- cascode bias ----------------------------------------------------
* vbnc is not a port, so the OTA makes its own copy (vnc) from one more unit current.
xmb   vnc  vbp  vdd  vdd  sg13_lv_pmos  w=1u   l=4u           ; I_u, off in power-down
xmd   vnc  vnc  vss  vss  sg13_lv_nmos  w=0.5u l=16u          ; copy of the vbnc diode

*--- cascoded sinks --------------------------------------------------
* The unit sink alone has too much DIBL for the gain, so it is cascoded. The cascode gate is vnc,
* not vcm, because it must track vbn over temperature to keep the sink saturated at low outputs.
xm3   xn   cmc  vss  vss  sg13_lv_nmos  w=1u   l=4u           ; unit, I_u at cmc = vbn
xm4   xp   cmc  vss  vss  sg13_lv_nmos  w=1u   l=4u
xm5   outn vnc  xn   vss  sg13_lv_nmos  w=1u   l=1u           ; W/L 4x the sink's
xm6   outp vnc  xp   vss  sg13_lv_nmos  w=1u   l=1u

*--- switched-capacitor CMFB -----------------------------------------
* cf1 charges the refresh caps to vcm (top) and vbn (bottom), and cf2 puts them across the sense
* caps, so in steady state cmc - Vocm = vbn - vcm.
xcsp  outp cmc  cap_cmim  w=8u   l=8u                         ; sense, 96 fF
xcsn  outn cmc  cap_cmim  w=8u   l=8u
xcrp  rtp  rbp  cap_cmim  w=8.1u l=8.1u                       ; refresh, 100 fF
xcrn  rtn  rbn  cap_cmim  w=8.1u l=8.1u

*--- CMFB switches ---------------------------------------------------
* NMOS only, because a PMOS half's drain-to-n-well leakage into cmc at ff 125 C is more than the
* refresh can cancel. Every node here sits at 0.1-0.65 V, which an NMOS with its gate at vdd passes.
* The refresh caps are 100 fF, so that their conductance beats the off switches' channel leakage.
* cf1b and cf2b are unused.
xs1   rtp  cf1  vcm  vss  sg13_lv_nmos  w=0.3u l=0.13u        ; cf1: tops to vcm
xs2   rtn  cf1  vcm  vss  sg13_lv_nmos  w=0.3u l=0.13u
xs3   rbp  cf1  vbn  vss  sg13_lv_nmos  w=0.3u l=0.13u        ; cf1: bottoms to vbn
xs4   rbn  cf1  vbn  vss  sg13_lv_nmos  w=0.3u l=0.13u
xs5   rtp  cf2  outp vss  sg13_lv_nmos  w=0.3u l=0.13u        ; cf2: tops to the outputs
xs6   rtn  cf2  outn vss  sg13_lv_nmos  w=0.3u l=0.13u
xs7   rbp  cf2  cmc  vss  sg13_lv_nmos  w=0.3u l=0.13u        ; cf2: bottoms to cmc
xs8   rbn  cf2  cmc  vss  sg13_lv_nmos  w=0.3u l=0.13u
.ends ota2
