* ota2: second-integrator OTA of namib-sense.
* Fully differential single stage: PMOS input pair (input CM ~ vcm = 0.45 V), NMOS current-sink
* loads whose common gate cmc is set by a switched-capacitor CMFB (cf1: refresh caps take
* vcm - vbn; cf2: they are shared with the sense caps across outp/outn - cmc). In steady state
* cmc - Vocm = vbn - vcm, so the loads run at ~ vbn and Vocm sits at vcm.
* Tail = 2 unit PMOS (2 x 150 nA) plus one unit for the cascode bias: ~0.42 uA at tt, all
* mirrored from vbp of the bias contract.
* Power-down: vbp = vdd turns the tail off, so no branch conducts whatever cmc does (it floats,
* pulled toward vss by its NMOS switch junctions, all controls being low in pd).
* Ports fixed by the lead (architecture.md).
.subckt ota2 vdd vss inp inn outp outn vcm vbp vbn cf1 cf1b cf2 cf2b

* --- tail: 2 x unit (unit = w=1u l=4u at I_u); one device, same L, twice W -> 2 I_u
xmt   ns   vbp  vdd  vdd  sg13_lv_pmos w=2u l=4u

* --- input pair: wide, weak inversion (gm/Id ~ 20-28/V at ~140 nA each) and a low Vsg, so the
*     tail keeps > 0.15 V of Vds at ss -40 C 1.08 V; L = 4u for output resistance: with the
*     cascoded sinks the pair's gds sets A0 (w=8u l=2u gave 42 dB at ff, w=4u l=4u 48 dB).
*     Gate area 64 um2 a side: it loads the summing node, but beta stays ~0.6.
*     Bulk tied to the common source (own n-well): no body effect, less headroom lost.
*     inp drives the device whose drain is outn (outp - outn = A (inp - inn)).
xm1   outn inp  ns   ns   sg13_lv_pmos w=16u l=4u ng=4
xm2   outp inn  ns   ns   sg13_lv_pmos w=16u l=4u ng=4

* --- loads: each one unit NMOS (w=1u l=4u) sinking I_u when cmc ~ vbn, under a cascode.
*     Alone the unit sink has gds ~ 65-80 nS (halo-implant DIBL; a longer L is no better), which
*     held A0 at 35 dB. Cascode w=1u l=1u (W/L 4x the sink's) with its gate at vnc, a copy of
*     the contract's vbnc (w=0.5u l=16u diode at I_u, W/L 1/8 of the sink's): the sink then gets
*     Vds ~ n Ut ln 32 = 90 mV (-40 C) .. 155 mV (125 C), just above its 4 Ut at every
*     temperature, and the output may swing down to ~0.22 V (tt) / ~0.32 V (ff 125 C, where
*     both devices need ~0.15 V) before the cascode leaves saturation. (A cascode gated by vcm = 0.45 V left the sink 0.29 V at ff
*     125 C and lost the gain below outputs of 0.43 V; see doc/notes/ota2cmp.md.)
*     vbnc is not in the shared port list, so the OTA makes its own: one unit PMOS from vbp
*     (+150 nA at tt; off in pd with vbp = vdd, and vnc falls to vss).
xmb   vnc  vbp  vdd  vdd  sg13_lv_pmos w=1u   l=4u
xmd   vnc  vnc  vss  vss  sg13_lv_nmos w=0.5u l=16u
xm3   xn   cmc  vss  vss  sg13_lv_nmos w=1u l=4u
xm4   xp   cmc  vss  vss  sg13_lv_nmos w=1u l=4u
xm5   outn vnc  xn   vss  sg13_lv_nmos w=1u l=1u
xm6   outp vnc  xp   vss  sg13_lv_nmos w=1u l=1u

* --- SC CMFB. Sense caps cs: outputs to cmc, always connected (96 fF each, 8u x 8u MIM;
*     they load each output with ~0.1 pF against the 0.5 pF + integrator load).
xcsp  outp cmc  cap_cmim w=8u l=8u
xcsn  outn cmc  cap_cmim w=8u l=8u
* refresh caps cr (100 fF each, 8.1u x 8.1u): cf1 charges them to vcm (top) / vbn (bottom),
* cf2 puts them in parallel with the sense caps; ~ C_r/(C_s+C_r+C_gate) ~ 0.4 of the CM error
* is corrected each cycle. As a resistor the refresh is 2 C_r fs = 8 nS from cmc to
* (vbn + Vocm - vcm); it must beat the off switches' channel conductance from cmc to vbn
* (0.6 nS each at ff 125 C), which adds (1 + G_leak/G_sc) to the static CM error (48 fF: 1.3x).
xcrp  rtp  rbp  cap_cmim w=8.1u l=8.1u
xcrn  rtn  rbn  cap_cmim w=8.1u l=8.1u
* switches: NMOS only, w=0.3u l=0.13u. Every node they touch sits at 0.1-0.65 V, so an NMOS with
* its gate at vdd passes it (at ss -40 C 1.08 V it is weak, ~MOhm, but it only has to charge
* 100 fF within a 9 us phase). No PMOS halves: at ff 125 C the PMOS drain-to-n-well leakage
* (reverse bias ~1.2 V) put ~160 pA into cmc, which 48 fF refresh caps can't cancel within
* a 25 us cycle: the output common mode fell 40-95 mV (doc/notes/ota2cmp.md).
* cf1b/cf2b are therefore unused (kept in the port list of the shared interface).
* cf1: rtp/rtn -> vcm, rbp/rbn -> vbn
xs1   rtp  cf1  vcm  vss  sg13_lv_nmos w=0.3u l=0.13u
xs2   rtn  cf1  vcm  vss  sg13_lv_nmos w=0.3u l=0.13u
xs3   rbp  cf1  vbn  vss  sg13_lv_nmos w=0.3u l=0.13u
xs4   rbn  cf1  vbn  vss  sg13_lv_nmos w=0.3u l=0.13u
* cf2: rtp -> outp, rtn -> outn, rbp/rbn -> cmc
xs5   rtp  cf2  outp vss  sg13_lv_nmos w=0.3u l=0.13u
xs6   rtn  cf2  outn vss  sg13_lv_nmos w=0.3u l=0.13u
xs7   rbp  cf2  cmc  vss  sg13_lv_nmos w=0.3u l=0.13u
xs8   rbn  cf2  cmc  vss  sg13_lv_nmos w=0.3u l=0.13u
.ends ota2
