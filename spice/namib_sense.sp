*=====================================================================
* namib_sense.sp  macro top: analog part, logic part and pins
*=====================================================================
* Include spice/modulator.sp and the generated spice/namib_ctrl.sp after the leaves (bias, core,
* ota1, ota2, cmp) and the kit's sg13g2_stdcell netlists.

*--- analog part on vdda ----------------------------------------------
.subckt namib_analog vdda vss pda
+ p1 p1b p1d p1db p2 p2b p2d p2db cf1 cf1b cf2 cf2b cmpclk fb fbb
+ dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8 dem0b dem1b dem2b dem3b dem4b dem5b dem6b dem7b dem8b
+ swp swpb chop chopb ksel kselb dec decb rst_int rst_intb bs
* pdb for the bias
xpdp  pdab pda  vdda vdda sg13_lv_pmos w=0.5u  l=0.5u        ; long L: low leakage in pd
xpdn  pdab pda  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xbias vdda vss pda pdab vbp vbn vbpc vbnc vcm bias
xcore vdda vss vbp dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8
+ dem0b dem1b dem2b dem3b dem4b dem5b dem6b dem7b dem8b swp swpb vbe0 vbe1 core
xmod vdda vss vbe0 vbe1 vcm vbp vbn vbpc vbnc
+ p1 p1b p1d p1db p2 p2b p2d p2db cf1 cf1b cf2 cf2b cmpclk
+ fb fbb ksel kselb dec decb rst_int rst_intb chop chopb bs modulator
.ends namib_analog

*--- controller with its switched-rail header -------------------------
* The supply port is not named vddd, because a port named like signoff's corner .param came out
* floating in ngspice 45 on a long instance line.
.subckt namib_logic vdd_log vss clk pd bs
+ p1 p1b p1d p1db p2 p2b p2d p2db cf1 cf1b cf2 cf2b cmpclk fb fbb
+ dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8 dem0b dem1b dem2b dem3b dem4b dem5b dem6b dem7b dem8b
+ swp swpb chop chopb ksel kselb dec decb rst_int rst_intb pda
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 krange valid busy
* The header's gate is pd itself, so the rail is cut whenever pd is high, clock or no clock. pda
* holds the core in reset until two clock edges after pd falls, by which time vddl is up.
xhdr  vddl pd   vdd_log vdd_log sg13_lv_pmos w=20u l=0.5u ng=10   ; L: ~1 nA/um off at ff 125 C
xcl1  vddl vss  cu16                                              ; 8 pF in all: up to 1.6 pC an edge
xcl2  vddl vss  cu16
xctrl clk pd bs
+ p1 p1b p1d p1db p2 p2b p2d p2db cf1 cf1b cf2 cf2b cmpclk fb fbb
+ dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8 dem0b dem1b dem2b dem3b dem4b dem5b dem6b dem7b dem8b
+ swp swpb chop chopb ksel kselb dec decb rst_int rst_intb pda
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 krange valid busy
+ vdd_log vddl vss namib_ctrl
.ends namib_logic

*--- macro ------------------------------------------------------------
* pd must be high while the supplies come up.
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
