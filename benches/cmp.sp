* cmp bench: loop comparator decisions, delay, current and kickback
*=====================================================================
* cmp.sp  comparator decisions, delay, current and kickback
*=====================================================================
.param T=1.5625u tc=25u dv=0.5m

*--- stimulus ---------------------------------------------------------
vddc vddc 0 {vdd}
* clk: slot 15 of every 25 us cycle
vclk clk 0 pulse(0 {vdd} {15*T} 10n 10n {T-10n} {16*T})
* rst: at start (0.2-1.2 us) and in cycle 7 (176-177 us), clk low both times
vrst rst 0 pwl(0 0 0.2u 0 0.21u {vdd} 1.2u {vdd} 1.21u 0 176u 0 176.01u {vdd} 177u {vdd} 177.01u 0)
* common mode and differential input per cycle (changes 1 us into the cycle, 100 ns ramps)
*   cycle:   0     1     2     3     4     5     6     7
*   cm  :  0.45  0.35  0.35  0.45  0.45  0.55  0.55  0.45
*   vid :   +     -     +     -     +     -     +     +      expected q = 1 0 1 0 1 0 1 1
vcm  cms 0 pwl(0 0.45 26u 0.45 26.1u 0.35 76u 0.35 76.1u 0.45 126u 0.45 126.1u 0.55 176u 0.55 176.1u 0.45)
* +-vid/2 on top of the common mode, plain sources in series (B sources here made the
* time step collapse during regeneration)
vidp sp cms pwl(0 {dv/2} 26u {dv/2} 26.1u {-dv/2} 51u {-dv/2} 51.1u {dv/2} 76u {dv/2} 76.1u {-dv/2} 101u {-dv/2}
+ 101.1u {dv/2} 126u {dv/2} 126.1u {-dv/2} 151u {-dv/2} 151.1u {dv/2})
vidn sn cms pwl(0 {-dv/2} 26u {-dv/2} 26.1u {dv/2} 51u {dv/2} 51.1u {-dv/2} 76u {-dv/2} 76.1u {dv/2} 101u {dv/2}
+ 101.1u {-dv/2} 126u {-dv/2} 126.1u {dv/2} 151u {dv/2} 151.1u {-dv/2})
* floating summing nodes
* 10 Mohm with 0.5 pF (5 us) lets each input float through a decision and recover within a cycle,
* so kickback moves it as it would in the modulator.
csp  sp inp 0.5p
rsp  sp inp 10meg
csn  sn inn 0.5p
rsn  sn inn 10meg

*--- comparator -------------------------------------------------------
x1 vddc 0 inp inn clk rst q qb cmp
cq  q  0 5f
cqb qb 0 5f

.options method=gear reltol=1e-4
.save v(clk) v(rst) v(q) v(qb) v(inp) v(inn) v(sp) v(sn) i(vddc)

*--- transient and measures -------------------------------------------
.control
* max step 2 ns, because with 20 ns a fully latched StrongARM flipped at the falling clk edge in
* the solver
tran 1n 201u 0 2n
* supply level from the clock's high level (the deck can't read .param vdd here)
let vh = vecmax(v(clk))/2
compose expv values 1 0 1 0 1 0 1 1
let npass = 0
let nfail = 0
let tdmax = 0
let nodelay = 0
* decisions: q alternates, so a stuck or slow comparator fails the count
foreach k 0 1 2 3 4 5 6 7
  let tclk = $k*25u + 15*1.5625u + 5n
  * q is checked 0.9 us after clk has fallen: the SR latch must hold it through precharge
  let tchk = $k*25u + 25.9u
  let qv = -1
  meas tran qv find v(q) at=$&tchk
  if qv lt 0
    let nfail = nfail + 1
    echo "FAIL: q not measured after decision $k"
  else
    let qbit = qv gt vh
    if qbit = expv[$k]
      let npass = npass + 1
    else
      let nfail = nfail + 1
      echo "FAIL: decision $k gave q = $&qbit"
    end
  end
  * decision delay: clk rising (50 %) to q crossing vdd/2 (q changes every decision)
  let tq = -1
  meas tran tq when v(q)=$&vh td=$&tclk cross=1
  if tq lt 0
    let nodelay = nodelay + 1
  else
    let td = tq - tclk
    if td gt 1.5625u
      let nodelay = nodelay + 1
    end
    if td gt tdmax
      let tdmax = td
    end
  end
end
* rst: q = 0 after the reset at start and after the reset in cycle 7 (q was 1 from cycle 6)
let qr0 = -1
let qr7 = -1
meas tran qr0 find v(q) at=2u
meas tran qr7 find v(q) at=178u
let qbr7 = -1
meas tran qbr7 find v(qb) at=178u
let rst_fail = 0
if qr0 lt 0 | qr0 gt vh | qr7 lt 0 | qr7 gt vh | qbr7 lt vh
  let rst_fail = 1
  echo "FAIL: rst did not force q = 0, qb = 1"
end
* supply: mean over cycles 1-6 (six decisions, one per 25 us); standby over 30-45 us (clk low)
let iavg = 1
let iidle = 1
meas tran iavg avg i(vddc) from=25u to=175u
meas tran iidle avg i(vddc) from=30u to=45u
let i_cmp_na = -iavg*1e9
let i_idle_na = -iidle*1e9
* kickback: input disturbance around the decision of cycle 3 (from clk rise to 0.5 us after
* its fall), differential and common mode
let kd = (v(inp) - v(inn)) - (v(sp) - v(sn))
let kc = 0.5*(v(inp) + v(inn)) - 0.5*(v(sp) + v(sn))
meas tran kdmax max kd from=98.4u to=100.5u
meas tran kdmin min kd from=98.4u to=100.5u
meas tran kcmax max kc from=98.4u to=100.5u
meas tran kcmin min kc from=98.4u to=100.5u
let kick_diff_mv = 1000*max(abs(kdmax), abs(kdmin))
let kick_cm_mv = 1000*max(abs(kcmax), abs(kcmin))
let t_dec_ns = tdmax*1e9
let pass_count = npass
let fail_count = nfail + rst_fail + nodelay
print pass_count fail_count t_dec_ns i_cmp_na i_idle_na kick_diff_mv kick_cm_mv rst_fail
if fail_count gt 0
  echo "cmp_bench_fail = 1"
  quit 1
end
echo "cmp_bench_fail = 0"
.endc
.end
