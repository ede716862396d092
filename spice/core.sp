* core: namib-sense BJT front end, 9 unit PMOS sources, DEM steering, QA/QB diodes, four-wire sense.
*
* Ports: vdd vss vbp dem0..dem8 dem0b..dem8b swp swpb vbe0 vbe1
*
* Unit sources: nine separate sg13_lv_pmos w=1u l=4u, gates on vbp, sources at vdd: exactly the
* contract's unit PMOS, so each carries I_u (150 nA at tt 27 C). Separate instances so each has
* its own mismatch draw, which DEM averages.
* DEM: dem[i] = 1 steers unit i to QA, else to QB (one TG each way, minimum-length: they carry
* at most I_u; the controller drives dem = onehot(p) XOR swp, R1).
* QA, QB: 8 separate npn13G2 (Nx=1) each, diode-connected (c = b = node, e and substrate at vss),
* so VBE0 averages 8 emitter-area draws a side, 16 with the swap (R10). The BJT fed by 8 units
* runs 150 nA per device, the other 19 nA per device: dVBE = (kT/q) ln 8 ideally.
* Self-heating: selft = 0 (R6). At most 8 x 150 nA x 0.7 V = 0.85 uW on QB's 8 devices,
* ~0.1 uW a device; with a few 1e4 K/W a device (npn13G2, small emitter) that is ~1 mK, and the
* same on both sides within the swap: negligible against the 1 mV ~ 3 C scale of dVBE.
* Dummies: the 16 active devices form a 4 x 4 common centroid; a ring of 20 dummy npn13G2
* (6 x 6 - 4 x 4) gives every active device the same neighbours (all terminals at vss).
* Sense: four TGs, no bias current (four-wire): swp = 0 -> vbe0 = QB, vbe1 = QA;
* swp = 1 -> vbe0 = QA, vbe1 = QB. So vbe0 is always the BJT carrying 8 units.
* Headroom: unit VDS = vdd - VBE0 - V(TG) ~ 1.08 - 0.7 = 0.38 V at ss -40 C, well above the
* ~0.1 V a weak-inversion unit needs (measured margin in doc/notes/biascore.md).
* Power-down: vbp at vdd turns every unit off; all dem/swp lines low: TG PMOS on, nodes -> vss.

.subckt core vdd vss vbp dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8
+ dem0b dem1b dem2b dem3b dem4b dem5b dem6b dem7b dem8b swp swpb vbe0 vbe1

xmu0  u0 vbp vdd vdd sg13_lv_pmos w=1u l=4u           ; unit source 0: I_u
xmu1  u1 vbp vdd vdd sg13_lv_pmos w=1u l=4u           ; unit source 1: I_u
xmu2  u2 vbp vdd vdd sg13_lv_pmos w=1u l=4u           ; unit source 2: I_u
xmu3  u3 vbp vdd vdd sg13_lv_pmos w=1u l=4u           ; unit source 3: I_u
xmu4  u4 vbp vdd vdd sg13_lv_pmos w=1u l=4u           ; unit source 4: I_u
xmu5  u5 vbp vdd vdd sg13_lv_pmos w=1u l=4u           ; unit source 5: I_u
xmu6  u6 vbp vdd vdd sg13_lv_pmos w=1u l=4u           ; unit source 6: I_u
xmu7  u7 vbp vdd vdd sg13_lv_pmos w=1u l=4u           ; unit source 7: I_u
xmu8  u8 vbp vdd vdd sg13_lv_pmos w=1u l=4u           ; unit source 8: I_u

xna0  u0 dem0  qa vss sg13_lv_nmos w=0.5u l=0.13u    ; unit 0 -> QA when dem0 = 1
xpa0  u0 dem0b qa vdd sg13_lv_pmos w=0.5u l=0.13u
xnb0  u0 dem0b qb vss sg13_lv_nmos w=0.5u l=0.13u    ; unit 0 -> QB when dem0 = 0
xpb0  u0 dem0  qb vdd sg13_lv_pmos w=0.5u l=0.13u
xna1  u1 dem1  qa vss sg13_lv_nmos w=0.5u l=0.13u    ; unit 1 -> QA when dem1 = 1
xpa1  u1 dem1b qa vdd sg13_lv_pmos w=0.5u l=0.13u
xnb1  u1 dem1b qb vss sg13_lv_nmos w=0.5u l=0.13u    ; unit 1 -> QB when dem1 = 0
xpb1  u1 dem1  qb vdd sg13_lv_pmos w=0.5u l=0.13u
xna2  u2 dem2  qa vss sg13_lv_nmos w=0.5u l=0.13u    ; unit 2 -> QA when dem2 = 1
xpa2  u2 dem2b qa vdd sg13_lv_pmos w=0.5u l=0.13u
xnb2  u2 dem2b qb vss sg13_lv_nmos w=0.5u l=0.13u    ; unit 2 -> QB when dem2 = 0
xpb2  u2 dem2  qb vdd sg13_lv_pmos w=0.5u l=0.13u
xna3  u3 dem3  qa vss sg13_lv_nmos w=0.5u l=0.13u    ; unit 3 -> QA when dem3 = 1
xpa3  u3 dem3b qa vdd sg13_lv_pmos w=0.5u l=0.13u
xnb3  u3 dem3b qb vss sg13_lv_nmos w=0.5u l=0.13u    ; unit 3 -> QB when dem3 = 0
xpb3  u3 dem3  qb vdd sg13_lv_pmos w=0.5u l=0.13u
xna4  u4 dem4  qa vss sg13_lv_nmos w=0.5u l=0.13u    ; unit 4 -> QA when dem4 = 1
xpa4  u4 dem4b qa vdd sg13_lv_pmos w=0.5u l=0.13u
xnb4  u4 dem4b qb vss sg13_lv_nmos w=0.5u l=0.13u    ; unit 4 -> QB when dem4 = 0
xpb4  u4 dem4  qb vdd sg13_lv_pmos w=0.5u l=0.13u
xna5  u5 dem5  qa vss sg13_lv_nmos w=0.5u l=0.13u    ; unit 5 -> QA when dem5 = 1
xpa5  u5 dem5b qa vdd sg13_lv_pmos w=0.5u l=0.13u
xnb5  u5 dem5b qb vss sg13_lv_nmos w=0.5u l=0.13u    ; unit 5 -> QB when dem5 = 0
xpb5  u5 dem5  qb vdd sg13_lv_pmos w=0.5u l=0.13u
xna6  u6 dem6  qa vss sg13_lv_nmos w=0.5u l=0.13u    ; unit 6 -> QA when dem6 = 1
xpa6  u6 dem6b qa vdd sg13_lv_pmos w=0.5u l=0.13u
xnb6  u6 dem6b qb vss sg13_lv_nmos w=0.5u l=0.13u    ; unit 6 -> QB when dem6 = 0
xpb6  u6 dem6  qb vdd sg13_lv_pmos w=0.5u l=0.13u
xna7  u7 dem7  qa vss sg13_lv_nmos w=0.5u l=0.13u    ; unit 7 -> QA when dem7 = 1
xpa7  u7 dem7b qa vdd sg13_lv_pmos w=0.5u l=0.13u
xnb7  u7 dem7b qb vss sg13_lv_nmos w=0.5u l=0.13u    ; unit 7 -> QB when dem7 = 0
xpb7  u7 dem7  qb vdd sg13_lv_pmos w=0.5u l=0.13u
xna8  u8 dem8  qa vss sg13_lv_nmos w=0.5u l=0.13u    ; unit 8 -> QA when dem8 = 1
xpa8  u8 dem8b qa vdd sg13_lv_pmos w=0.5u l=0.13u
xnb8  u8 dem8b qb vss sg13_lv_nmos w=0.5u l=0.13u    ; unit 8 -> QB when dem8 = 0
xpb8  u8 dem8  qb vdd sg13_lv_pmos w=0.5u l=0.13u

xqa0  qa qa vss vss npn13G2 Nx=1 selft=0
xqa1  qa qa vss vss npn13G2 Nx=1 selft=0
xqa2  qa qa vss vss npn13G2 Nx=1 selft=0
xqa3  qa qa vss vss npn13G2 Nx=1 selft=0
xqa4  qa qa vss vss npn13G2 Nx=1 selft=0
xqa5  qa qa vss vss npn13G2 Nx=1 selft=0
xqa6  qa qa vss vss npn13G2 Nx=1 selft=0
xqa7  qa qa vss vss npn13G2 Nx=1 selft=0
xqb0  qb qb vss vss npn13G2 Nx=1 selft=0
xqb1  qb qb vss vss npn13G2 Nx=1 selft=0
xqb2  qb qb vss vss npn13G2 Nx=1 selft=0
xqb3  qb qb vss vss npn13G2 Nx=1 selft=0
xqb4  qb qb vss vss npn13G2 Nx=1 selft=0
xqb5  qb qb vss vss npn13G2 Nx=1 selft=0
xqb6  qb qb vss vss npn13G2 Nx=1 selft=0
xqb7  qb qb vss vss npn13G2 Nx=1 selft=0
* dummy ring: 20 devices, all terminals at vss
xqd0  vss vss vss vss npn13G2 Nx=1 selft=0
xqd1  vss vss vss vss npn13G2 Nx=1 selft=0
xqd2  vss vss vss vss npn13G2 Nx=1 selft=0
xqd3  vss vss vss vss npn13G2 Nx=1 selft=0
xqd4  vss vss vss vss npn13G2 Nx=1 selft=0
xqd5  vss vss vss vss npn13G2 Nx=1 selft=0
xqd6  vss vss vss vss npn13G2 Nx=1 selft=0
xqd7  vss vss vss vss npn13G2 Nx=1 selft=0
xqd8  vss vss vss vss npn13G2 Nx=1 selft=0
xqd9  vss vss vss vss npn13G2 Nx=1 selft=0
xqd10  vss vss vss vss npn13G2 Nx=1 selft=0
xqd11  vss vss vss vss npn13G2 Nx=1 selft=0
xqd12  vss vss vss vss npn13G2 Nx=1 selft=0
xqd13  vss vss vss vss npn13G2 Nx=1 selft=0
xqd14  vss vss vss vss npn13G2 Nx=1 selft=0
xqd15  vss vss vss vss npn13G2 Nx=1 selft=0
xqd16  vss vss vss vss npn13G2 Nx=1 selft=0
xqd17  vss vss vss vss npn13G2 Nx=1 selft=0
xqd18  vss vss vss vss npn13G2 Nx=1 selft=0
xqd19  vss vss vss vss npn13G2 Nx=1 selft=0

* sense TGs (no bias current, but the sampling capacitors charge through them: 1/2 um, since 0.3/0.3 um
* was near threshold at ss 1.08 V for VBE of 0.56-0.62 V and left dVBE unsettled at 27 C (doc/design-notes.md,
* note 11); off, each half sees a negative VGS, so the width adds junction leakage only)
xs0n  qb swpb vbe0 vss sg13_lv_nmos w=1u l=0.13u     ; swp = 0: vbe0 = QB
xs0p  qb swp  vbe0 vdd sg13_lv_pmos w=2u l=0.13u
xs1n  qa swp  vbe0 vss sg13_lv_nmos w=1u l=0.13u     ; swp = 1: vbe0 = QA
xs1p  qa swpb vbe0 vdd sg13_lv_pmos w=2u l=0.13u
xs2n  qa swpb vbe1 vss sg13_lv_nmos w=1u l=0.13u     ; swp = 0: vbe1 = QA
xs2p  qa swp  vbe1 vdd sg13_lv_pmos w=2u l=0.13u
xs3n  qb swp  vbe1 vss sg13_lv_nmos w=1u l=0.13u     ; swp = 1: vbe1 = QB
xs3p  qb swpb vbe1 vdd sg13_lv_pmos w=2u l=0.13u

.ends core
