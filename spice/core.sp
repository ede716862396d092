*=====================================================================
* core.sp  BJT front end with DEM steering and four-wire sense
*=====================================================================
.subckt core vdd vss vbp dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8
+ dem0b dem1b dem2b dem3b dem4b dem5b dem6b dem7b dem8b swp swpb vbe0 vbe1

*--- unit sources ----------------------------------------------------
* Separate instances, so that each unit has its own mismatch draw for DEM to average.
* Each unit is three times the bias's unit (3 I_u), because the 1-unit side turns the sampling
* gates' leakage at 125 C into VBE through UT over its current, and at I_u alone that residue
* missed the wake settling row at ff 125 C.
xmu0  u0   vbp   vdd  vdd  sg13_lv_pmos  w=3u   l=4u      ; unit PMOS, 3 I_u
xmu1  u1   vbp   vdd  vdd  sg13_lv_pmos  w=3u   l=4u
xmu2  u2   vbp   vdd  vdd  sg13_lv_pmos  w=3u   l=4u
xmu3  u3   vbp   vdd  vdd  sg13_lv_pmos  w=3u   l=4u
xmu4  u4   vbp   vdd  vdd  sg13_lv_pmos  w=3u   l=4u
xmu5  u5   vbp   vdd  vdd  sg13_lv_pmos  w=3u   l=4u
xmu6  u6   vbp   vdd  vdd  sg13_lv_pmos  w=3u   l=4u
xmu7  u7   vbp   vdd  vdd  sg13_lv_pmos  w=3u   l=4u
xmu8  u8   vbp   vdd  vdd  sg13_lv_pmos  w=3u   l=4u

*--- DEM steering ----------------------------------------------------
* The controller drives dem = onehot(p) XOR swp, so the side on vbe0 always carries eight units.
xna0  u0   dem0  qa   vss  sg13_lv_nmos  w=0.5u l=0.13u   ; unit 0 to QA, dem0 = 1
xpa0  u0   dem0b qa   vdd  sg13_lv_pmos  w=0.5u l=0.13u   ; minimum L, at most 3 I_u
xnb0  u0   dem0b qb   vss  sg13_lv_nmos  w=0.5u l=0.13u   ; unit 0 to QB, dem0 = 0
xpb0  u0   dem0  qb   vdd  sg13_lv_pmos  w=0.5u l=0.13u
xna1  u1   dem1  qa   vss  sg13_lv_nmos  w=0.5u l=0.13u   ; unit 1 to QA, dem1 = 1
xpa1  u1   dem1b qa   vdd  sg13_lv_pmos  w=0.5u l=0.13u
xnb1  u1   dem1b qb   vss  sg13_lv_nmos  w=0.5u l=0.13u   ; unit 1 to QB, dem1 = 0
xpb1  u1   dem1  qb   vdd  sg13_lv_pmos  w=0.5u l=0.13u
xna2  u2   dem2  qa   vss  sg13_lv_nmos  w=0.5u l=0.13u   ; unit 2 to QA, dem2 = 1
xpa2  u2   dem2b qa   vdd  sg13_lv_pmos  w=0.5u l=0.13u
xnb2  u2   dem2b qb   vss  sg13_lv_nmos  w=0.5u l=0.13u   ; unit 2 to QB, dem2 = 0
xpb2  u2   dem2  qb   vdd  sg13_lv_pmos  w=0.5u l=0.13u
xna3  u3   dem3  qa   vss  sg13_lv_nmos  w=0.5u l=0.13u   ; unit 3 to QA, dem3 = 1
xpa3  u3   dem3b qa   vdd  sg13_lv_pmos  w=0.5u l=0.13u
xnb3  u3   dem3b qb   vss  sg13_lv_nmos  w=0.5u l=0.13u   ; unit 3 to QB, dem3 = 0
xpb3  u3   dem3  qb   vdd  sg13_lv_pmos  w=0.5u l=0.13u
xna4  u4   dem4  qa   vss  sg13_lv_nmos  w=0.5u l=0.13u   ; unit 4 to QA, dem4 = 1
xpa4  u4   dem4b qa   vdd  sg13_lv_pmos  w=0.5u l=0.13u
xnb4  u4   dem4b qb   vss  sg13_lv_nmos  w=0.5u l=0.13u   ; unit 4 to QB, dem4 = 0
xpb4  u4   dem4  qb   vdd  sg13_lv_pmos  w=0.5u l=0.13u
xna5  u5   dem5  qa   vss  sg13_lv_nmos  w=0.5u l=0.13u   ; unit 5 to QA, dem5 = 1
xpa5  u5   dem5b qa   vdd  sg13_lv_pmos  w=0.5u l=0.13u
xnb5  u5   dem5b qb   vss  sg13_lv_nmos  w=0.5u l=0.13u   ; unit 5 to QB, dem5 = 0
xpb5  u5   dem5  qb   vdd  sg13_lv_pmos  w=0.5u l=0.13u
xna6  u6   dem6  qa   vss  sg13_lv_nmos  w=0.5u l=0.13u   ; unit 6 to QA, dem6 = 1
xpa6  u6   dem6b qa   vdd  sg13_lv_pmos  w=0.5u l=0.13u
xnb6  u6   dem6b qb   vss  sg13_lv_nmos  w=0.5u l=0.13u   ; unit 6 to QB, dem6 = 0
xpb6  u6   dem6  qb   vdd  sg13_lv_pmos  w=0.5u l=0.13u
xna7  u7   dem7  qa   vss  sg13_lv_nmos  w=0.5u l=0.13u   ; unit 7 to QA, dem7 = 1
xpa7  u7   dem7b qa   vdd  sg13_lv_pmos  w=0.5u l=0.13u
xnb7  u7   dem7b qb   vss  sg13_lv_nmos  w=0.5u l=0.13u   ; unit 7 to QB, dem7 = 0
xpb7  u7   dem7  qb   vdd  sg13_lv_pmos  w=0.5u l=0.13u
xna8  u8   dem8  qa   vss  sg13_lv_nmos  w=0.5u l=0.13u   ; unit 8 to QA, dem8 = 1
xpa8  u8   dem8b qa   vdd  sg13_lv_pmos  w=0.5u l=0.13u
xnb8  u8   dem8b qb   vss  sg13_lv_nmos  w=0.5u l=0.13u   ; unit 8 to QB, dem8 = 0
xpb8  u8   dem8  qb   vdd  sg13_lv_pmos  w=0.5u l=0.13u

*--- QA and QB, common centroid --------------------------------------
* Self-heating is off (selft = 0), because the kit's model stalls these diodes at zero current
* and the heating itself is negligible at 0.5 uA a device.
xqa0  qa   qa    vss  vss  npn13G2       Nx=1   selft=0   ; 8 separate emitters a side
xqa1  qa   qa    vss  vss  npn13G2       Nx=1   selft=0
xqa2  qa   qa    vss  vss  npn13G2       Nx=1   selft=0
xqa3  qa   qa    vss  vss  npn13G2       Nx=1   selft=0
xqa4  qa   qa    vss  vss  npn13G2       Nx=1   selft=0
xqa5  qa   qa    vss  vss  npn13G2       Nx=1   selft=0
xqa6  qa   qa    vss  vss  npn13G2       Nx=1   selft=0
xqa7  qa   qa    vss  vss  npn13G2       Nx=1   selft=0
xqb0  qb   qb    vss  vss  npn13G2       Nx=1   selft=0
xqb1  qb   qb    vss  vss  npn13G2       Nx=1   selft=0
xqb2  qb   qb    vss  vss  npn13G2       Nx=1   selft=0
xqb3  qb   qb    vss  vss  npn13G2       Nx=1   selft=0
xqb4  qb   qb    vss  vss  npn13G2       Nx=1   selft=0
xqb5  qb   qb    vss  vss  npn13G2       Nx=1   selft=0
xqb6  qb   qb    vss  vss  npn13G2       Nx=1   selft=0
xqb7  qb   qb    vss  vss  npn13G2       Nx=1   selft=0

*--- dummy ring ------------------------------------------------------
* Twenty dummies around the 4 x 4 centroid, so that every active device has the same neighbours.
xqd0  vss  vss   vss  vss  npn13G2       Nx=1   selft=0
xqd1  vss  vss   vss  vss  npn13G2       Nx=1   selft=0
xqd2  vss  vss   vss  vss  npn13G2       Nx=1   selft=0
xqd3  vss  vss   vss  vss  npn13G2       Nx=1   selft=0
xqd4  vss  vss   vss  vss  npn13G2       Nx=1   selft=0
xqd5  vss  vss   vss  vss  npn13G2       Nx=1   selft=0
xqd6  vss  vss   vss  vss  npn13G2       Nx=1   selft=0
xqd7  vss  vss   vss  vss  npn13G2       Nx=1   selft=0
xqd8  vss  vss   vss  vss  npn13G2       Nx=1   selft=0
xqd9  vss  vss   vss  vss  npn13G2       Nx=1   selft=0
xqd10 vss  vss   vss  vss  npn13G2       Nx=1   selft=0
xqd11 vss  vss   vss  vss  npn13G2       Nx=1   selft=0
xqd12 vss  vss   vss  vss  npn13G2       Nx=1   selft=0
xqd13 vss  vss   vss  vss  npn13G2       Nx=1   selft=0
xqd14 vss  vss   vss  vss  npn13G2       Nx=1   selft=0
xqd15 vss  vss   vss  vss  npn13G2       Nx=1   selft=0
xqd16 vss  vss   vss  vss  npn13G2       Nx=1   selft=0
xqd17 vss  vss   vss  vss  npn13G2       Nx=1   selft=0
xqd18 vss  vss   vss  vss  npn13G2       Nx=1   selft=0
xqd19 vss  vss   vss  vss  npn13G2       Nx=1   selft=0

*--- four-wire sense -------------------------------------------------
* No bias current flows here, but the sampling capacitors charge through these gates. They are
* 1/2 um, because a smaller gate is near threshold at ss 1.08 V for VBE of 0.56-0.62 V and leaves
* dVBE unsettled. Off, each half sees a negative VGS, so the width adds junction leakage only.
xs0n  qb   swpb  vbe0 vss  sg13_lv_nmos  w=1u   l=0.13u   ; swp = 0: vbe0 = QB
xs0p  qb   swp   vbe0 vdd  sg13_lv_pmos  w=2u   l=0.13u
xs1n  qa   swp   vbe0 vss  sg13_lv_nmos  w=1u   l=0.13u   ; swp = 1: vbe0 = QA
xs1p  qa   swpb  vbe0 vdd  sg13_lv_pmos  w=2u   l=0.13u
xs2n  qa   swpb  vbe1 vss  sg13_lv_nmos  w=1u   l=0.13u   ; swp = 0: vbe1 = QA
xs2p  qa   swp   vbe1 vdd  sg13_lv_pmos  w=2u   l=0.13u
xs3n  qb   swp   vbe1 vss  sg13_lv_nmos  w=1u   l=0.13u   ; swp = 1: vbe1 = QB
xs3p  qb   swpb  vbe1 vdd  sg13_lv_pmos  w=2u   l=0.13u

.ends core
