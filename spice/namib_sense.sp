* namib_sense: the macro. Parent: .include spice/modulator.sp and spice/namib_ctrl.sp (generated)
* after the leaves bias, core, ota1, ota2, cmp, and the kit's sg13g2_stdcell netlists.
*
* namib_analog  vdda vss pda <controls> bs
*   bias + core + modulator on the analog supply vdda, and the one inverter that makes pdb.
*   The benches that co-simulate the controller (tb) drive these ports from d_cosim.
* namib_logic   vddd vss clk pd bs <controls> pda d0..d13 krange valid busy
*   the controller on transistors (spice/namib_ctrl.sp) with its rail header:
*   - namib_aon (synchroniser, clock gate, isolation) on vddd, always on;
*   - namib_core on the switched rail vddl, behind a long-L lv PMOS header whose gate is pd itself,
*     so the rail is cut whenever pd is high, clock or no clock (review R3); the core is held in
*     reset by pda until two clock edges after pd falls, by which time vddl is up.
* namib_sense   vdda vddd vss clk pd d0..d13 krange valid busy: namib_logic + namib_analog.
*   Pin rule (second review, case 3): pd must be high while the supplies come up.
*   Architecture departures (README, architecture notes): the controller gives every switch
*   control with its complement; bias has a vcm output; OTAs take cf1/cf2 CMFB phases.

.subckt namib_analog vdda vss pda
+ p1 p1b p1d p1db p2 p2b p2d p2db cf1 cf1b cf2 cf2b cmpclk fb fbb
+ dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8 dem0b dem1b dem2b dem3b dem4b dem5b dem6b dem7b dem8b
+ swp swpb chop chopb ksel kselb dec decb rst_int rst_intb bs
* pdb for the bias: a small inverter on vdda (long-L PMOS for low leakage when pda is high)
xpdp pdab pda vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xpdn pdab pda vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xbias vdda vss pda pdab vbp vbn vbpc vbnc vcm bias
xcore vdda vss vbp dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8
+ dem0b dem1b dem2b dem3b dem4b dem5b dem6b dem7b dem8b swp swpb vbe0 vbe1 core
xmod vdda vss vbe0 vbe1 vcm vbp vbn vbpc vbnc
+ p1 p1b p1d p1db p2 p2b p2d p2db cf1 cf1b cf2 cf2b cmpclk
+ fb fbb ksel kselb dec decb rst_int rst_intb chop chopb bs modulator
.ends namib_analog

* (its supply port is not named vddd: a port of that name, the corner .param signoff defines, came out
* floating in ngspice 45 on a long instance line; doc/design-notes.md)
.subckt namib_logic vdd_log vss clk pd bs
+ p1 p1b p1d p1db p2 p2b p2d p2db cf1 cf1b cf2 cf2b cmpclk fb fbb
+ dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8 dem0b dem1b dem2b dem3b dem4b dem5b dem6b dem7b dem8b
+ swp swpb chop chopb ksel kselb dec decb rst_int rst_intb pda
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 krange valid busy
* logic rail header: lv PMOS, L = 0.5 um (off leakage ~1 nA/um at ff 125 C against ~18 nA/um at
* minimum L), W = 20 um in 10 fingers: a few hundred ohms on, a few mV of droop at the ~2 uA mean
* logic current (est.); the clock-edge peaks come from the rail capacitor below. Not yet checked by
* simulation: iact runs the controller co-simulated (doc/design-notes.md, note 9).
xhdr vddl pd vdd_log vdd_log sg13_lv_pmos w=20u l=0.5u ng=10
* vddl reservoir: 8 Cu = 2 pF of MIM holds the rail through each clock edge
xcl  vddl vss cu8
xctrl clk pd bs
+ p1 p1b p1d p1db p2 p2b p2d p2db cf1 cf1b cf2 cf2b cmpclk fb fbb
+ dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8 dem0b dem1b dem2b dem3b dem4b dem5b dem6b dem7b dem8b
+ swp swpb chop chopb ksel kselb dec decb rst_int rst_intb pda
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 krange valid busy
+ vdd_log vddl vss namib_ctrl
.ends namib_logic

.subckt namib_sense vdda vddd vss clk pd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 krange valid busy
xlog vddd vss clk pd bs
+ p1 p1b p1d p1db p2 p2b p2d p2db cf1 cf1b cf2 cf2b cmpclk fb fbb
+ dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8 dem0b dem1b dem2b dem3b dem4b dem5b dem6b dem7b dem8b
+ swp swpb chop chopb ksel kselb dec decb rst_int rst_intb pda
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 krange valid busy namib_logic
xana vdda vss pda
+ p1 p1b p1d p1db p2 p2b p2d p2db cf1 cf1b cf2 cf2b cmpclk fb fbb
+ dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8 dem0b dem1b dem2b dem3b dem4b dem5b dem6b dem7b dem8b
+ swp swpb chop chopb ksel kselb dec decb rst_int rst_intb bs namib_analog
.ends namib_sense
