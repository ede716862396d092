*=====================================================================
* bench_dvbe.sp  core alone: dVBE/T in both swap states
*=====================================================================
* Two copies of the core, swp = 0 and swp = 1, so each array group is once the
* 8-unit side. A wrong device count in one group moves their two figures apart
* by (k/q) ln(nA/nB).

vdd   vdd   0  {vdd}
vhi   hi    0  {vdd}

*--- unit current from an ideal reference --------------------------------
ibias vbp   0  150n
xmb   vbp   vbp  vdd  vdd  sg13_lv_pmos w=3u l=4u            ; unit PMOS, diode

*--- pointer 0: swp = 0 sends unit 0 to QA, swp = 1 to QB ----------------
xs0   vdd 0 vbp hi 0  0  0  0  0  0  0  0  0  hi hi hi hi hi hi hi hi 0  hi a0 a1 core
xs1   vdd 0 vbp 0  hi hi hi hi hi hi hi hi hi 0  0  0  0  0  0  0  0  hi 0  b0 b1 core

*--- temperature as a node --------------------------------------------------
btemp tk    0  v = temper + 273.15

.control
op
let dvbe_s0 = v(a0) - v(a1)
let dvbe_s1 = v(b0) - v(b1)
let kelvin = v(tk)
let ok = 1
if dvbe_s0 <= 0
  let ok = 0
end
if dvbe_s1 <= 0
  let ok = 0
end
let dvbe_uv_per_k = 1e6 * dvbe_s0 / kelvin
print dvbe_uv_per_k
let dvbe_uv_per_k = 1e6 * dvbe_s1 / kelvin
print dvbe_uv_per_k
let vbe0_v = v(a0)
print vbe0_v
if ok = 0
  echo dvbe_failed = 1
  quit 1
end
.endc
.end
