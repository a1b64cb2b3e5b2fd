clkgen bench: vp_clkgen with 40 fF on every output, HOLD release, two 4-clock cycles, power-down
* CLK 200 kHz through 1 kOhm, 10 ns edges, rising edges at 1u + k*5u. HOLD high (through 1 kOhm)
* until 1 ns after the rising edge at 21u, so that clock starts n = 0; clocks n = 0..7 at 21u..56u.
* Clock n = 8 starts at 61u and the clock stops high; PD and HOLD rise at 62.5u (in phase 1 of an
* active clock of A, so the HOLD entry is seen with SHA closed). Power-down current: clock stopped
* high (66-70u), then low (74-78u).
* loose = 1: ngspice's default tolerances (gear and rshunt kept) and a 50 ns largest step, which
* the whole-circuit runs use between wake-ups
.param loose=0
.csparam loose={loose}
VDD vdda 0 {vdd}
VCLK clks 0 pwl(0 0 1u 0 1.01u {vdd} 3.5u {vdd} 3.51u 0 6u 0 6.01u {vdd} 8.5u {vdd} 8.51u 0
+ 11u 0 11.01u {vdd} 13.5u {vdd} 13.51u 0 16u 0 16.01u {vdd} 18.5u {vdd} 18.51u 0
+ 21u 0 21.01u {vdd} 23.5u {vdd} 23.51u 0 26u 0 26.01u {vdd} 28.5u {vdd} 28.51u 0
+ 31u 0 31.01u {vdd} 33.5u {vdd} 33.51u 0 36u 0 36.01u {vdd} 38.5u {vdd} 38.51u 0
+ 41u 0 41.01u {vdd} 43.5u {vdd} 43.51u 0 46u 0 46.01u {vdd} 48.5u {vdd} 48.51u 0
+ 51u 0 51.01u {vdd} 53.5u {vdd} 53.51u 0 56u 0 56.01u {vdd} 58.5u {vdd} 58.51u 0
+ 61u 0 61.01u {vdd} 70u {vdd} 70.01u 0)
RCLK clks clk 1k
VHOLD holds 0 pwl(0 {vdd} 21.001u {vdd} 21.011u 0 62.502u 0 62.512u {vdd})
RHOLD holds hold 1k
VPD pds 0 pwl(0 0 62.5u 0 62.51u {vdd})
RPD pds pd 1k
* READY rises mid-phase 2 of clock n = 4 (43.5u) and falls with PD: CKS must stop in between
VRDY rdys 0 pwl(0 0 43.5u 0 43.51u {vdd} 62.5u {vdd} 62.51u 0)
RRDY rdys ready 1k
* pin and wire capacitance at the three inputs
CPCLK clk 0 100f
CPHOLD hold 0 100f
CPPD pd 0 100f
XDUT vdda 0 clk pd hold ready rsta cia tma sma spa sna sha rda cha rpa rna rstb cib tmb smb spb snb shb rdb chb rpb rnb cks vp_clkgen
CL19 tma 0 40f
CL20 tmb 0 40f
CL21 cha 0 40f
CL22 chb 0 40f
CCKS cks 0 40f
CL1 rsta 0 40f
CL2 cia 0 40f
CL3 sma 0 40f
CL4 spa 0 40f
CL5 sna 0 40f
CL6 sha 0 40f
CL7 rda 0 40f
CL8 rpa 0 40f
CL9 rna 0 40f
CL10 rstb 0 40f
CL11 cib 0 40f
CL12 smb 0 40f
CL13 spb 0 40f
CL14 snb 0 40f
CL15 shb 0 40f
CL16 rdb 0 40f
CL17 rpb 0 40f
CL18 rnb 0 40f
.control
save vdda clk hold pd ready cks i(vdd) rsta cia tma tmb cha chb sma spa sna sha rda rpa rna rstb cib smb spb snb shb rdb rpb rnb
let tmax = 5n
if loose > 0.5
  option reltol=1e-3 trtol=7 vntol=1e-6 chgtol=1e-14
  echo "options: reltol $reltol trtol $trtol vntol $vntol chgtol $chgtol"
  let tmax = 50n
end
tran 5n 78u 0 $&tmax
let vh = v(vdda)[0]/2
let t_rel = 21u
let gmin = 1e6
let gmax = 0
let nerr = 0
let dmax_a = 0
let dmin_a = 1e6
let dmax_b = 0
let dmin_b = 1e6

* ---- gaps and orderings at the normal edges, clocks n = 1..7 after HOLD release ----
* X goes active, Y idle; gx = sign of X (its sampled and its read sign), gyo = sign Y read in the
* clock that ends, gyn = Y's new sampling sign. sA(n) = + - - +, sB(n) = + + - - for n mod 4 = 0..3.
foreach k 1 2 3 4 5 6 7
  let n = $k - 4*floor($k/4)
  if n = 0
    set x = a
    set y = b
    set gx = p
    set gyo = n
    set gyn = p
  end
  if n = 1
    set x = b
    set y = a
    set gx = p
    set gyo = p
    set gyn = n
  end
  if n = 2
    set x = a
    set y = b
    set gx = n
    set gyo = p
    set gyn = n
  end
  if n = 3
    set x = b
    set y = a
    set gx = n
    set gyo = n
    set gyn = p
  end
  let t0 = t_rel + $k*5u
  let tc = t0 + 5n
  let tf = t0 + 2.5u
  let e1 = -1
  let e2 = -1
  let e3 = -1
  let e4 = -1
  let e5 = -1
  let e6 = -1
  let e7 = -1
  let e8 = -1
  let e9 = -1
  let e10 = -1
  let e11 = -1
  let e12 = -1
  let e13 = -1
  let e14 = -1
  meas tran e1 when v(rst$x)=$&vh fall=1 td=$&t0
  meas tran e2 when v(ci$x)=$&vh rise=1 td=$&t0
  meas tran e3 when v(sm$x)=$&vh fall=1 td=$&t0
  meas tran e4 when v(s$gx$x)=$&vh fall=1 td=$&t0
  meas tran e5 when v(sh$x)=$&vh rise=1 td=$&t0
  meas tran e6 when v(ci$y)=$&vh fall=1 td=$&t0
  meas tran e7 when v(rd$y)=$&vh fall=1 td=$&t0
  meas tran e8 when v(r$gyo$y)=$&vh fall=1 td=$&t0
  meas tran e9 when v(rst$y)=$&vh rise=1 td=$&t0
  meas tran e10 when v(sm$y)=$&vh rise=1 td=$&t0
  meas tran e11 when v(s$gyn$y)=$&vh rise=1 td=$&t0
  meas tran e12 when v(sh$x)=$&vh fall=1 td=$&tf
  meas tran e13 when v(rd$x)=$&vh rise=1 td=$&tf
  meas tran e14 when v(r$gx$x)=$&vh rise=1 td=$&tf
  let ev = vector(14)
  let ev[0] = e1
  let ev[1] = e2
  let ev[2] = e3
  let ev[3] = e4
  let ev[4] = e5
  let ev[5] = e6
  let ev[6] = e7
  let ev[7] = e8
  let ev[8] = e9
  let ev[9] = e10
  let ev[10] = e11
  let ev[11] = e12
  let ev[12] = e13
  let ev[13] = e14
  let lo = ev - t0
  let hi = ev - (t0 + 2.4u)
  let miss = 0
  if vecmin(lo[0,10]) < 0
    let miss = 1
  end
  if vecmax(hi[0,10]) > 0
    let miss = 1
  end
  if vecmin(ev[11,13]) < tf
    let miss = 1
  end
  if miss > 0
    echo "clock $k: an edge was not found"
    let nerr = nerr + 1
  end
  * gaps (ordered pairs), ns
  let g = vector(13)
  let g[0] = e2 - e1
  let g[1] = e3 - e1
  let g[2] = e4 - e1
  let g[3] = e9 - e6
  let g[4] = e9 - e7
  let g[5] = e9 - e8
  let g[6] = e10 - e9
  let g[7] = e11 - e9
  let g[8] = e5 - e3
  let g[9] = e5 - e4
  let g[10] = e5 - e2
  let g[11] = e13 - e12
  let g[12] = e14 - e12
  let g = g*1e9
  if vecmin(g) < gmin
    let gmin = vecmin(g)
  end
  if vecmax(g) > gmax
    let gmax = vecmax(g)
  end
  if vecmin(g) <= 0
    echo "clock $k: ordering violated"
    let nerr = nerr + 1
  end
  * RD of Y opens at the latest together with its CI
  if e7 > e6 + 1n
    echo "clock $k: RD$y falls after CI$y"
    let nerr = nerr + 1
  end
  echo "clock $k gaps ns: $&g"
  * sampling delay from the CLK pin (50 %)
  let ds = (e1 - tc)*1e9
  if n = 0
    if ds > dmax_a
      let dmax_a = ds
    end
    if ds < dmin_a
      let dmin_a = ds
    end
  end
  if n = 2
    if ds > dmax_a
      let dmax_a = ds
    end
    if ds < dmin_a
      let dmin_a = ds
    end
  end
  if n = 1
    if ds > dmax_b
      let dmax_b = ds
    end
    if ds < dmin_b
      let dmin_b = ds
    end
  end
  if n = 3
    if ds > dmax_b
      let dmax_b = ds
    end
    if ds < dmin_b
      let dmin_b = ds
    end
  end
end

* ---- HOLD release (clock n = 0 at 21u): RSTA opens, then SMA/SPA, then SHA closes; CIB opens ----
let h1 = -1
let h2 = -1
let h3 = -1
let h4 = -1
let h5 = -1
let h6 = -1
let h7 = -1
meas tran h1 when v(rsta)=$&vh fall=1 td=$&t_rel
meas tran h2 when v(sma)=$&vh fall=1 td=$&t_rel
meas tran h3 when v(spa)=$&vh fall=1 td=$&t_rel
meas tran h4 when v(sha)=$&vh rise=1 td=$&t_rel
meas tran h5 when v(cib)=$&vh fall=1 td=$&t_rel
meas tran h6 when v(sha)=$&vh fall=1 td=23.5u
meas tran h7 when v(rda)=$&vh rise=1 td=23.5u
let g = vector(5)
let g[0] = h2 - h1
let g[1] = h3 - h1
let g[2] = h4 - h2
let g[3] = h4 - h3
let g[4] = h7 - h6
let g = g*1e9
echo "HOLD release gaps ns: $&g"
if vecmin(g) < gmin
  let gmin = vecmin(g)
end
if vecmax(g) > gmax
  let gmax = vecmax(g)
end
if vecmin(g) <= 0
  echo "HOLD release: ordering violated"
  let nerr = nerr + 1
end
if h1 < t_rel
  let nerr = nerr + 1
end
if h4 > t_rel + 2.4u
  echo "HOLD release: SHA did not close in phase 1"
  let nerr = nerr + 1
end

* ---- levels mid phase 1 and mid phase 2 of clocks n = 0..8, against the schedule table ----
foreach k 0 1 2 3 4 5 6 7 8
  let n = $k - 4*floor($k/4)
  let acta = 1 - ($k - 2*floor($k/2))
  let spla = 1 - floor((n + 1 - 4*floor((n + 1)/4))/2)
  let splb = 1 - floor(n/2)
  foreach ph 1 2
    let ts = t_rel + $k*5u + ($ph - 1)*2.5u + 1.25u
    if ts < 62.4u
      let p1 = 2 - $ph
      foreach pth 0 1
        if $pth = 0
          set p = a
          let act = acta
          let sg = spla
        end
        if $pth = 1
          set p = b
          let act = 1 - acta
          let sg = splb
        end
        let ex = vector(9)
        let ex[0] = 1 - act
        let ex[1] = act
        let ex[2] = 1 - act
        let ex[3] = (1 - act)*sg
        let ex[4] = (1 - act)*(1 - sg)
        let ex[5] = act*p1
        let ex[6] = act*(1 - p1)
        let ex[7] = act*(1 - p1)*sg
        let ex[8] = act*(1 - p1)*(1 - sg)
        meas tran l0 find v(rst$p) at=$&ts
        meas tran l1 find v(ci$p) at=$&ts
        meas tran l2 find v(sm$p) at=$&ts
        meas tran l3 find v(sp$p) at=$&ts
        meas tran l4 find v(sn$p) at=$&ts
        meas tran l5 find v(sh$p) at=$&ts
        meas tran l6 find v(rd$p) at=$&ts
        meas tran l7 find v(rp$p) at=$&ts
        meas tran l8 find v(rn$p) at=$&ts
        let ob = vector(9)
        let ob[0] = l0
        let ob[1] = l1
        let ob[2] = l2
        let ob[3] = l3
        let ob[4] = l4
        let ob[5] = l5
        let ob[6] = l6
        let ob[7] = l7
        let ob[8] = l8
        let ob = floor(ob/(2*vh) + 0.5)
        let bad = 9*mean(abs(ob - ex))
        * TM follows CI and CH follows RD outside HOLD
        meas tran l9 find v(tm$p) at=$&ts
        let bad = bad + abs(floor(l9/(2*vh) + 0.5) - act)
        meas tran l10 find v(ch$p) at=$&ts
        let bad = bad + abs(floor(l10/(2*vh) + 0.5) - ex[6])
        if bad > 0
          echo "clock $k phase $ph path $p: levels differ from the table"
          echo "expected $&ex"
          echo "observed $&ob"
          let nerr = nerr + bad
        end
      end
    end
  end
end

* ---- HOLD state (before release, and in power-down): RST CI SM SP CH = 1, the rest (TM too) 0 ----
foreach ts 18u 69u 77u
  foreach p a b
    meas tran l0 find v(rst$p) at=$ts
    meas tran l1 find v(ci$p) at=$ts
    meas tran l2 find v(sm$p) at=$ts
    meas tran l3 find v(sp$p) at=$ts
    meas tran l4 find v(sn$p) at=$ts
    meas tran l5 find v(sh$p) at=$ts
    meas tran l6 find v(rd$p) at=$ts
    meas tran l7 find v(rp$p) at=$ts
    meas tran l8 find v(rn$p) at=$ts
    let ob = vector(9)
    let ob[0] = l0
    let ob[1] = l1
    let ob[2] = l2
    let ob[3] = l3
    let ob[4] = l4
    let ob[5] = l5
    let ob[6] = l6
    let ob[7] = l7
    let ob[8] = l8
    let ob = floor(ob/(2*vh) + 0.5)
    let ex = vector(9)
    let ex = 0*ex
    let ex[0] = 1
    let ex[1] = 1
    let ex[2] = 1
    let ex[3] = 1
    let bad = 9*mean(abs(ob - ex))
    meas tran l9 find v(tm$p) at=$ts
    let bad = bad + floor(l9/(2*vh) + 0.5)
    meas tran l10 find v(ch$p) at=$ts
    let bad = bad + 1 - floor(l10/(2*vh) + 0.5)
    if bad > 0
      echo "HOLD state at $ts path $p differs"
      let nerr = nerr + bad
    end
  end
end

* ---- switches that must never be closed together, over the whole run (HOLD entry included; TM
* with RST never, so that no OTA drives the VREF pin); CI with RST only outside HOLD (from 200 ns after its release to PD). CI rising and SM/SP/SN
* falling are one and the same step of the schedule, so they are not checked as a pair ----
let win = (time gt 21.2u) * (time lt 62.5u)
foreach p a b
  let rst = v(rst$p) gt vh
  let ci = v(ci$p) gt vh
  let sm = v(sm$p) gt vh
  let sp = v(sp$p) gt vh
  let sn = v(sn$p) gt vh
  let sh = v(sh$p) gt vh
  let rd = v(rd$p) gt vh
  let rp = v(rp$p) gt vh
  let rn = v(rn$p) gt vh
  let tm = v(tm$p) gt vh
  let ch = v(ch$p) gt vh
  let ov = vector(14)
  let ov[0] = vecmax(sp*sn)
  let ov[1] = vecmax(sh*sm)
  let ov[2] = vecmax(sh*sp)
  let ov[3] = vecmax(sh*sn)
  let ov[4] = vecmax(sh*rd)
  let ov[5] = vecmax(sh*rst)
  let ov[6] = vecmax(rp*rn)
  let ov[7] = vecmax(rst*rd)
  let ov[8] = vecmax(rst*(rp + rn))
  let ov[9] = vecmax(sm*rd)
  let ov[10] = vecmax(sm*(rp + rn))
  let ov[11] = vecmax(win*ci*rst)
  let ov[12] = vecmax(tm*rst)
  let ov[13] = vecmax(ch*sh)
  if vecmax(ov) > 0
    echo "path $p: forbidden overlap (sp.sn sh.sm sh.sp sh.sn sh.rd sh.rst rp.rn rst.rd rst.rprn sm.rd sm.rprn ci.rst tm.rst ch.sh): $&ov"
    let nerr = nerr + 1
  end
end

let skew = vecmax(abs(dmax_a - dmin_b)) 
if abs(dmin_a - dmax_b) > skew
  let skew = abs(dmin_a - dmax_b)
end
meas tran iavg avg i(vdd) from=20.9u to=60.9u
meas tran ipdh avg i(vdd) from=66u to=70u
meas tran ipdl avg i(vdd) from=74u to=78u
let iavg_ua = -iavg*1e6
let ipd_na = -ipdh*1e9
if -ipdl*1e9 > ipd_na
  let ipd_na = -ipdl*1e9
end
echo "delay CLK->RST fall: A $&dmin_a .. $&dmax_a ns, B $&dmin_b .. $&dmax_b ns"
echo "power-down current: clock high $&ipdh A, clock low $&ipdl A"
echo "gap_min_ns = $&gmin"
echo "gap_max_ns = $&gmax"
echo "skew_ns = $&skew"
echo "iavg_ua = $&iavg_ua"
echo "ipd_na = $&ipd_na"
* CKS: rising edges while READY is low (clocks 0..4 after HOLD release), then none until PD
let ck = v(cks) gt vh
let up = ck[1,length(ck)-1] - ck[0,length(ck)-2]
let tt = time[1,length(time)-1]
let e1 = (up gt 0.5)*(tt gt 20.9u)*(tt lt 43.5u)
let cks_run = mean(e1)*length(e1)
let e2 = (up gt 0.5)*(tt gt 44u)*(tt lt 62.5u)
let cks_stopped = mean(e2)*length(e2)
echo "cks_edges_awake = $&cks_run"
echo "cks_edges_ready = $&cks_stopped"
if cks_run <> 5
  let nerr = nerr + 1
end
if cks_stopped > 0
  let nerr = nerr + 1
end

* ---- window: every phase edge from HOLD release to PD, as its delay after the last CLK edge
* (CLK crosses half supply at 1.005u + k*2.5u); and no edge at all while HOLD stands ----
let np = length(time)
let ta = time[0,np-2]
let tb = time[1,np-1]
let dmax = 0
let nedges = 0
foreach s rsta cia tma sma spa sna sha rda cha rpa rna rstb cib tmb smb spb snb shb rdb chb rpb rnb
  let xa = v($s)[0,np-2]
  let xb = v($s)[1,np-1]
  let cr = (xa lt vh)*(xb ge vh) + (xa ge vh)*(xb lt vh)
  let tx = ta + (vh - xa)*(tb - ta)/(xb - xa + 1 - cr)
  let ph = tx - 1.005u
  let dl = (ph - 2.5u*floor(ph/2.5u))*cr*(tx gt 21u)*(tx lt 62.4u)
  if vecmax(dl) > dmax
    let dmax = vecmax(dl)
  end
  let ce = cr*(tx gt 21u)*(tx lt 62.4u)
  let nedges = nedges + mean(ce)*length(ce)
  let cg = cr*((tx gt 0.5u)*(tx lt 21u) + (tx gt 62.7u))
  let ng = mean(cg)*length(cg)
  if ng > 0
    echo "$s: $&ng edges while HOLD stands"
    let nerr = nerr + ng
  end
end
let edge_delay_max_ns = dmax*1e9
echo "phase edges counted: $&nedges"
echo "edge_delay_max_ns = $&edge_delay_max_ns"
echo "order_errors = $&nerr"
rusage trantime
rusage tranpoints
rusage traniter
rusage accept
.endc
.end
