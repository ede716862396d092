# Drawn core: layout notes

The core of `spice/core.sp` is drawn by `layout/core.py`, a klayout.db script that places the kit's
npn13G2 cell (from `sg13g2_pr.gds`) and the SG13_dev PCells `pmos` and `nmos`, and writes every wire
out by its coordinates. `make layout` writes `build/layout/core.gds`, extracts it through signoff and
runs the kit's two KLayout DRC decks on one thread. `signoff run signoff/core.toml` then judges DRC,
LVS, the extraction and the row `core_dvbe`. Every figure below comes from runs of 2026-12-21.

![Layout of the core](../core_layout.png)

The plot is made by `klayout -zz -r layout/plot.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png`.

## 1. Floorplan

The cell is 60.80 × 57.10 µm (3,472 µm²). Its regions, from the bottom up, are listed below.

| Region | Content | y (µm) |
|---|---|---|
| npn13G2 array | 6 × 6 kit cells, 16 active in the centre, 20 dummies around them, substrate mesh | 0–37.8 |
| Channel | qa and qb on Metal3: force lines to the left collectors, sense lines to the right | 39.5–40.8 |
| NMOS row | 18 DEM and 4 sense NMOS inside a substrate tie ring | 41.3–46.3 |
| PMOS rows | 18 DEM and 4 sense PMOS, 9 units and 2 dummy units, in one n-well with a tie ring | 46.7–56.2 |
| Port edge | dem, demb, swp, swpb (Metal3, swpb joined on Metal4), vbp, vbe0, vbe1 (Metal2) | 56.9 |

The gates are drawn in 13 columns at a 4.5 µm pitch: a dummy unit, units 0 to 8 each with its four
DEM gates, a second dummy unit, and the two sense columns (vbe0, vbe1). Every gate column has the
same shape. A left PMOS and NMOS go to qa and a right pair to qb, around a centre strap that carries
the unit's drain (or vbe0, vbe1). The gate lines of a column are vertical Metal3 at ±1.6 µm from its
centre (left dem*i*b and right dem*i*; swpb and swp in the vbe0 column, swp and swpb in the vbe1
column), so no gate wire crosses another.

## 2. Devices and sizes

The drawn devices are those of the schematic, with the sizes given there.

| Device | Schematic | Drawn as | Count |
|---|---|---|---|
| Unit source | sg13_lv_pmos w=3u l=4u | PCell turned by 90°, gate contact at mid-length | 9 |
| Dummy unit | none | the same PCell, all terminals at vdd | 2 |
| DEM gate | sg13_lv_nmos and sg13_lv_pmos w=0.5u l=0.13u | PCell | 18 + 18 |
| Sense gate | sg13_lv_nmos w=1u, sg13_lv_pmos w=2u, l=0.13u | PCell | 4 + 4 |
| QA, QB | npn13G2 Nx=1 selft=0 | kit cell `npn13G2` | 8 + 8 |
| Dummy npn | npn13G2, all terminals at vss | kit cell `npn13G2` | 20 |

spice/core.sp is unchanged. The two dummy units are not in the schematic. LVS drops a device whose
terminals are all on one net, so they need no schematic line, and they simulate nothing.

## 3. Array and four-wire sense

The kit cells sit at a pitch of 5.80 × 6.21 µm, so each cell's substrate ring (Activ and pSD, 0.5 µm)
lies on its neighbour's. The rings carry contacts and a Metal1 mesh at vss, whose outer square is the
array's guard ring. The active devices follow the pattern below (row 1 at the bottom), which puts the
centroid of QA and of QB at the array's centre and is symmetric about both axes.

| Row | Columns 0–5 |
|---|---|
| 5 | D D D D D D |
| 4 | D A B B A D |
| 3 | D B A A B D |
| 2 | D B A A B D |
| 1 | D A B B A D |
| 0 | D D D D D D |

In every cell the base strip is tied to the collector strip by a Metal1 bar beside the emitter. The
force current enters at the collector strip, from the qa or qb force track (Metal2, 1.75 and 2.55 µm
above the emitter). The sense is taken at the base strip, onto the qa or qb sense track (1.55 and
2.35 µm below the emitter). The force tracks run to collectors at the array's left, which feed the
DEM gates. The sense tracks run to collectors at the right, which feed only the four sense gates, so
the two networks meet only in each cell's base-to-collector bar.
Each row's emitters share a Metal2 strip tied to the mesh at every ring crossing. The emitter
current is the only current in the core's vss, so the vss port is the emitters' reference.

The extraction is of capacitance only, so the four-wire sense is drawn but not proven. A slip that
changes only wire resistance, such as a sense track tapped on the force side, would pass every check
here.

## 4. Ports

Every port is labelled on metal in the top cell, as listed below.

| Port | Layer | Place |
|---|---|---|
| dem0–dem8, dem0b–dem8b | Metal3 | top edge, ±1.6 µm from each unit's column |
| swp | Metal3 | top edge, between the two sense columns |
| swpb | Metal4 | over the sense columns, 1.2 µm below the top edge |
| vbp | Metal2 | top edge, column of unit 0 |
| vbe0, vbe1 | Metal2 | top edge, centre of each sense column |
| vdd | Metal1 | upper n-well tie strip |
| vss | Metal1 | lower substrate tie strip, joined to the array's mesh |

## 5. Checks

The checks run on the drawn core are listed below with their results.

| Check | Command | Result |
|---|---|---|
| DRC, main deck (flat, one thread) | `make layout` | 0 markers |
| DRC, maximal deck (one thread) | `make layout` | 0 markers |
| drc | `signoff run signoff/core.toml` | no violation |
| lvs | same | 89 devices and 25 ports match |
| pex | same | 179.8 fF of wiring, no resistors |
| spec | same | core_dvbe met at tt, ss and ff |
| faults | same | array_slip caught by lvs |

The first DRC pass found 44 markers of M2.d (Metal2 area), from 0.31 µm via pads. Pads of 0.39 µm on
Metal2 and above cleared them.

The row `core_dvbe` runs `layout/bench_dvbe.sp`: the core fed by an ideal 150 nA unit reference, DEM
pointer 0, one copy with swp = 0 and one with swp = 1. It prints dVBE/T for each swap state, and both
must lie within 175–195 µV/K ((k/q)·ln 8 = 179.2 µV/K). The figures are the same in both swap states.

| Corner | Schematic (µV/K) | Extracted (µV/K) |
|---|---|---|
| tt 1.2 V 27 °C | 183.254 | 183.254 |
| ss 1.08 V −40 °C | 181.145 | 181.145 |
| ff 1.32 V 125 °C | 185.924 | 185.930 |

The planted fault `tests/faults/core_array_slip.patch` wires one QB position of row 1 to the QA
tracks. LVS then reports QA with 9 emitters and QB with 7. On Magic's own netlist the row fails too,
with 159.2 to 208.5 µV/K over the three corners (the two swap states move apart by
(k/q)·ln(9/7) each way). The fault entry judges LVS only, because the netlist that the row simulates
is built by `make layout`, which refuses a layout that does not match.

## 6. What the extraction adds

The extracted netlist adds the wiring capacitance and the drawn junction areas of every MOS (the
schematic gives none). The capacitance on the core's nodes is listed below.

| Node | Total (fF) | Largest parts (fF) |
|---|---|---|
| qa | 78.1 | vss 35.4, qb 33.8 |
| qb | 72.3 | qa 33.8, vss 29.9 |
| vbe0, vbe1 | 2.5 each | vdd 0.7, qa 0.5, qb 0.5 |
| u0–u8 | 1.5 each | vdd 0.4, vss 0.3 |
| vbp | 12.2 | vdd 10.4 |
| dem*i*, dem*i*b | 2.3–3.1 | neighbouring column's line 1.2 |
| swp, swpb | 4.0, 5.3 | vss, vdd, each other 0.9 |

Magic's netlist gives each npn13G2 only its nx, so the kit's default selft = 1 came back, and the
core bench stopped at ff 125 °C ("timestep too small" in a QB device at the first DEM switch).
`layout/pex_selft.py` puts the schematic's selft = 0 back on every npn13G2. The cell's `extracted`
key names that netlist (`build/layout/core_pex.spice`), and signoff checks it against the schematic
and against Magic's capacitance. With selft = 0 restored, that run completed and gave the
schematic's dVBE within 1 µV.

The core bench (`benches/core.sp`, the core sampled by the modulator's gates, working copy of
2026-12-21) was run on the schematic and on the extracted core through a copy of
`signoff/namib.toml` with the core's `layout` and `extracted` keys.

| Figure | tt 27 °C sch. | tt 27 °C extr. | ss −40 °C sch. | ss −40 °C extr. | ff 125 °C sch. | ff 125 °C extr. |
|---|---|---|---|---|---|---|
| dVBE (mV) | 55.0029 | 55.0030 | 42.2514–42.2530 | 42.2563–42.2582 | 74.0163 | 74.0169 |
| VBE0 (V) | 0.61609 | 0.61610 | 0.70897 | 0.70897 | 0.48555 | 0.48555 |
| dvbe_sample_err_uv | 0.0 | 0.1 | 17.0 | 22.3 | 5.2 | 5.3 |
| vbe0_dip_mv | 420.6 | 398.4 | 480.0 | 452.3 | 372.3 | 354.1 |
| i_core_ua | 1.40159 | 1.40160 | 0.63169 | 0.63169 | 4.07799 | 4.07803 |

The sample error at ss −40 °C grows with the node capacitance of the 1-unit side. A first drawing with
0.3 µm tracks 0.3 µm apart put 106 fF on qa and 61 fF between qa and qb, and gave 25.1 µV. The tracks
are now 0.2 µm wide and 0.6 µm apart.

One dummy unit carries a source area of 45.2 µm² and a perimeter of 156 µm in Magic's netlist. All
its terminals are at vdd, so it conducts nothing.
