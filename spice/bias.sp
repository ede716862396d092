* bias: namib-sense current reference, cascode biases and common-mode reference.
*
* Ports: vdd vss pd pdb vbp vbn vbpc vbnc vcm
*
* Beta multiplier in weak inversion: M1 (unit NMOS diode, gives vbn) and M2 = 8 x unit with
* R1 (rhigh) under its source; a unit PMOS diode (gives vbp) and a unit PMOS mirror close the loop.
*   I_u = dVGS / R1 ~ n*UT*ln(8) / R1 (plus M2's body effect), about 150 nA at tt 27 C.
* I_u is PTAT over rhigh, and rhigh has a strong negative TC (65 k -> 39 k for 40 squares
* from 27 C to 125 C), so I_u rises faster than T: measured 99 / 153 / 279 nA at tt -40 / 27 /
* 125 C, 73 nA at ss -40 C, 411 nA at ff 125 C; it follows the rhigh corner (wcs lower, bcs
* higher). Figures: doc/notes/biascore.md.
*
* Outputs feed I_u into exactly the diode structures of benches/lib/ideal_bias.inc:
*   vbp  unit PMOS  w=1u   l=4u  diode (in the loop)
*   vbn  unit NMOS  w=1u   l=4u  diode (in the loop)
*   vbpc PMOS       w=0.5u l=16u diode, fed by a unit NMOS mirror
*   vbnc NMOS       w=0.5u l=16u diode, fed by a unit PMOS mirror
*   vcm  = VGS(unit NMOS diode at I_u/2, CTAT) + (I_u/2)*Rcm (~2.5 x V(R1), rises with T;
*        a ratio of rhigh, so rhigh-independent); vcm goes to vss in pd. Measured 0.40-0.48 V
*        over tt/ss/ff at -40..125 C (0.42 V at tt 27 C). Output resistance
*        ~ Rcm + 1/gm ~ 2.8 Mohm, 2 pF on the node (MIM, below) plus the modulator's >= 2 pF.
* Supply current, tt 27 C: four branches of I_u (600 nA), vcm branch I_u/2, start-up Mu ~60 nA: 0.75 uA.
*
* Power-down (pd = 1, pdb = 0): a PMOS switch (gate pd) cuts each branch just under its
* vdd-side device, whose gate is then clamped to vdd, so every branch is open at its top;
* vbp, vbpc -> vdd (PMOS clamps); vbn, vbnc -> vss (NMOS clamps, on in pd); vcm -> vss
* (through Rcm and the vbnc clamp). In pd every NMOS has its drain at ~0 V: no lv NMOS holds
* a voltage; only PMOS switches and clamps stand off vdd.
*
* Start-up (enabled only while pd = 0, R3): a level detector on vbn (weak PMOS Mu against the
* unit NMOS mirror Md) drives Mst, which pulls vbp down behind its own pd switch while the
* loop is dead or stalled. In pd both pd switches are off, so the start-up never fights the
* clamps. Static cost: Mu's current, ~60 nA at tt 27 C.

.subckt bias vdd vss pd pdb vbp vbn vbpc vbnc vcm

* --- loop branch 1: vbp diode, M2 (8 x unit), R1 ---
xmp1  vbp  vbp  vdd vdd sg13_lv_pmos w=1u l=4u        ; unit PMOS diode = contract vbp
xsw1  vbp  pd   n1  vdd sg13_lv_pmos w=1u l=0.13u     ; pd switch under the vbp diode (drop < 1 mV at I_u)
xm2   n1   vbn  nr  vss sg13_lv_nmos w=8u l=4u ng=8   ; K = 8 unit fingers: n*UT*ln8 ~ 70 mV across R1
xr1   nr   vss  vss rhigh w=0.5u l=162u b=0            ; ~490 k at tt 27 C sets I_u = 150 nA (folded in layout)

* --- loop branch 2: unit PMOS mirror into the vbn diode ---
xmp2  n2   vbp  vdd vdd sg13_lv_pmos w=1u l=4u        ; unit mirror, I_u
xsw2  n2   pd   vbn vdd sg13_lv_pmos w=1u l=0.13u     ; pd switch
xm1   vbn  vbn  vss vss sg13_lv_nmos w=1u l=4u        ; unit NMOS diode = contract vbn

* --- branch 3: unit PMOS mirror into the vbnc diode ---
xmp3  n3   vbp  vdd vdd sg13_lv_pmos w=1u l=4u        ; unit mirror, I_u
xsw3  n3   pd   vbnc vdd sg13_lv_pmos w=1u l=0.13u    ; pd switch
xm3   vbnc vbnc vss vss sg13_lv_nmos w=0.5u l=16u     ; contract vbnc diode

* --- branch 5: vcm = VGS(unit NMOS at I_u/2, CTAT) + I_u/2 * Rcm (PTAT) ---
xmp5  n5   vbp  vdd vdd sg13_lv_pmos w=1u l=8u        ; half-unit mirror, I_u/2 ~ 75 nA
xsw5  n5   pd   vcm vdd sg13_lv_pmos w=1u l=0.13u     ; pd switch
xrcm  vcm  ncm  vss rhigh w=0.5u l=800u b=0           ; ~0.2 V at 27 C, = 2.5 x V(R1): balances ncm's fall, ss -40 .. ff 125
xm5   ncm  ncm  vss vss sg13_lv_nmos w=1u l=4u        ; weak inversion: ~ -0.7 mV/K with this current
xccm  vcm  vss  cap_cmim w=36u l=36u                  ; ~2 pF reservoir for switched charge
xcn3  ncm  pd   vss vss sg13_lv_nmos w=0.15u l=0.5u   ; ncm (and vcm through Rcm) -> vss in pd

* --- branch 4: vbpc diode fed by a unit NMOS mirror ---
xm4p  vbpc vbpc vdd vdd sg13_lv_pmos w=0.5u l=16u     ; contract vbpc diode
xsw4  vbpc pd   n4  vdd sg13_lv_pmos w=1u l=0.13u     ; pd switch
xm4c  n4   vbnc n4c vss sg13_lv_nmos w=4u l=0.5u       ; cascode: keeps xm4's VDS near 0.1-0.2 V (DIBL)
xm4   n4c  vbn  vss vss sg13_lv_nmos w=1u l=4u        ; unit NMOS mirror, I_u

* --- power-down clamps ---
xcp1  vbp  pdb  vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; vbp -> vdd in pd
xcp2  vbpc pdb  vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; vbpc -> vdd in pd
xcn1  vbn  pd   vss vss sg13_lv_nmos w=0.15u l=0.5u   ; vbn -> vss in pd; narrow: sees only vbn when on
xcn2  vbnc pd   vss vss sg13_lv_nmos w=0.15u l=0.5u   ; vbnc -> vss in pd

* --- start-up ---
* z is pulled high by the weak PMOS Mu (gate on vcm, behind its pd switch) and low by the unit
* NMOS mirror Md (gate vbn). Dead or stalled loop: vbn ~ 0, Md off -> z high -> Mst pulls vbp
* down (through its pd switch) and the loop runs. Running: Md sinks I_u, more than Mu's
* ~60 nA (tt 27 C), so z ~ 0 and Mst is off. Mu is a PMOS because an lv NMOS gate at vdd
* leaks ~1 nA/um^2 at tt and ~10 nA/um^2 at ff 125 C (a long NMOS detector did; see notes).
xmsu  nu   pd   vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; Mu's pd switch
xmu   z    vcm  nu  vdd sg13_lv_pmos w=0.15u l=25u    ; Mu: weak pull-up, VSG = vdd - vcm (~60 nA tt 27 C)
xmd   z    vbn  vss vss sg13_lv_nmos w=1u l=4u        ; Md: unit mirror, I_u when running
xmss  vbp  pd   ns  vdd sg13_lv_pmos w=0.5u l=0.13u   ; Mst's pd switch (R3: no fight with clamps)
xmst1 ns   z    ns2 vss sg13_lv_nmos w=0.15u l=1u     ; Mst: pulls vbp down while z is high; two in
xmst2 ns2  z    vss vss sg13_lv_nmos w=0.15u l=1u     ;  series: stack cuts its off-leakage into vbp at 125 C

.ends bias
