Slicer timing, sensitivity, trim and threshold DAC

* supplies, the slicer on its own for the energy figure
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}

* 8 GHz clock, 15 ps edges, rising at 57.5 ps + n x 125 ps
Vck ckx 0 pulse(0 {vdd} 50p 15p 15p 47.5p 125p)
Rck ckx clk 25
Cw_clk clk 0 {0.2f*30*cfac*wire}

* bias for the DAC's common-mode loop, 20 uA into a diode
Iref vdd ictle 20u
Nref ictle ictle 0 0 nmos_lvt nfin=4 asej={4*27n*36n} adej={4*27n*36n} psej={2*(4*27n+36n)} pdej={2*(4*27n+36n)} $ mirror reference for the DAC
Cw_ictle ictle 0 {0.15f*cfac*wire}

* threshold DAC on the references, code bits altered by the control block
Xdac d5 d4 d3 d2 d1 d0 e6 e5 e4 e3 e2 e1 e0 vdp vdn vep ven inp inn ictle vdd 0 thr_dac
Vd5 d5 0 0
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Ve6 e6 0 0
Ve5 e5 0 0
Ve4 e4 0 0
Ve3 e3 0 0
Ve2 e2 0 0
Ve1 e1 0 0
Ve0 e0 0 0

* input pattern
* The alternating pattern sets the energy. The case pattern tests each edge after a 50 mV decision of
* either sign, so hysteresis of either sign is caught. The trim pattern is a -50 mV set cycle and one test.
Vsgn sgn 0 pulse(1 -1 110p 10p 10p 115p 250p)
Vsel sel 0 pulse(1 0 110p 10p 10p 115p 250p)
Vpsg psg 0 pwl(0 -1 180p -1 185p 1 680p 1 685p -1)
Vtsg tsg 0 pwl(0 1 305p 1 310p -1 555p -1 560p 1 805p 1 810p -1)
Valt alt 0 1
Vcas cas 0 0
Vtrm trm 0 0
Vset pset 0 50m
Vamp amp 0 5m
Vthr thr 0 0
Vcm cm 0 0.5
Bdat dat 0 v = v(alt)*v(sgn)*v(amp) + v(cas)*(v(sel)*v(psg)*v(pset) + (1-v(sel))*v(tsg)*v(amp))
+ + v(trm)*(v(sel)*v(pset) + (1-v(sel))*v(amp))
Bp inpx 0 v = v(cm) + (v(thr) + v(dat))/2
Bn innx 0 v = v(cm) - (v(thr) + v(dat))/2
Rip inpx inp 200
Rin innx inn 200

* slicer and its trim code
Xdut clk inp inn vdp vdn t5 t4 t3 t2 t1 t0 q qb vdds 0 slicer
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* loads as in the phase slice, the decoder and the delay decoder beside the slicer
Xdec q 0 bit vdd 0 xor_dec
Xdly q 0 qd vdd 0 xor_dec
Cw_q q 0 {0.2f*5*cfac*wire}
Cw_qb qb 0 {0.15f*cfac*wire}
Cw_bit bit 0 {0.2f*20*cfac*wire}
Cw_qd qd 0 {0.2f*20*cfac*wire}

* supply value for the control block
.csparam vsup={vdd}

.control
set num_threads=1
let half = vsup/2
let thv = 0
let thmv = 0
let cmv = 0.5
let clist = vector(36)
let offs = vector(36)
let off0 = 0
let offtop = 0
let offbot = 0
let period = 125e-12
let edge0 = 57.5e-12
let tq = 0
let tqps = 0
let sens = 0
let a = 0
let mid = 0
let ok = 1
let runs_bad = 0

* threshold DAC at a few codes
echo "slicer: threshold DAC"
let dcodes = vector(6)
let dcodes[0] = 0
let dcodes[1] = 1
let dcodes[2] = 25
let dcodes[3] = 31
let dcodes[4] = 32
let dcodes[5] = 63
let ecodes = vector(6)
let ecodes[0] = -64
let ecodes[1] = -1
let ecodes[2] = 0
let ecodes[3] = 1
let ecodes[4] = 25
let ecodes[5] = 63
let i = 0
while i < 6
  let r = dcodes[i]
  let w = 32
  foreach b 5 4 3 2 1 0
    let bit = floor(r/w)
    let r = r - bit*w
    let w = w/2
    let lv = bit*vsup
    alter vd$b dc = $&lv
  end
  let u = ecodes[i]
  let r = u - 128*floor(u/128)
  let w = 64
  foreach b 6 5 4 3 2 1 0
    let bit = floor(r/w)
    let r = r - bit*w
    let w = w/2
    let lv = bit*vsup
    alter ve$b dc = $&lv
  end
  op
  let dcode = dcodes[i]
  let ecode = ecodes[i]
  let dmv = 1000*(v(vdp)-v(vdn))
  let emv = 1000*(v(vep)-v(ven))
  let dcm = 1000*(v(vdp)+v(vdn))/2
  let ecm = 1000*(v(vep)+v(ven))/2
  let pdac = -1e6*vsup*i(vdd)
  echo "dac_mv_d$&dcode = $&dmv"
  echo "dac_mv_e$&ecode = $&emv"
  echo "dac_cm_mv_d$&dcode = $&dcm"
  echo "dac_cm_mv_e$&ecode = $&ecm"
  echo "dac_power_uw_d$&dcode = $&pdac"
  destroy all
  let i = i + 1
end
foreach b 6 5 4 3 2 1 0
  alter ve$b dc = 0
end

* timing, sensitivity and trim at 0 and +100 mV (D = 0 and 25)
let tq_worst = 0
let sens_worst = 0
foreach dset 0 25
  let r = $dset
  let w = 32
  foreach b 5 4 3 2 1 0
    let bit = floor(r/w)
    let r = r - bit*w
    let w = w/2
    let lv = bit*vsup
    alter vd$b dc = $&lv
  end
  foreach b 5 4 3 2 1 0
    alter vt$b dc = 0
  end
  op
  let thv = v(vdp) - v(vdn)
  let thmv = 1000*thv
  let cmv = (v(vdp) + v(vdn))/2
  echo "slicer: threshold code $dset is $&thmv mV"
  destroy all

  * The inputs sit at the DAC's common mode, so the figures leave out a CTLE that does not track it.
  alter vcm dc = $&cmv

  * trip point for each trim code, a set cycle of the other sign before each test
  * All positive codes are searched at zero threshold, and the main carries and end codes elsewhere.
  * A code next to the last one starts from the last trip point plus the last step.
  alter vthr dc = $&thv
  alter valt dc = 0
  alter vcas dc = 0
  alter vtrm dc = 1
  alter vset dc = -50m
  let nc = 6
  let clist[0] = 0
  let clist[1] = 1
  let clist[2] = 15
  let clist[3] = 16
  let clist[4] = 31
  let clist[5] = -31
  if $dset = 0
    let nc = 36
    let j = 0
    while j < 32
      let clist[j] = j
      let j = j + 1
    end
    let clist[32] = -1
    let clist[33] = -15
    let clist[34] = -16
    let clist[35] = -31
  end
  let step_max = 0
  let step_min = 1000
  let last = 0
  let lastc = 99
  let slope = 0.0022
  let j = 0
  while j < nc
    let c = clist[j]
    let m = abs(c)
    let lv = 0
    if c < 0
      let lv = vsup
    end
    alter vt5 dc = $&lv
    let r = m
    let w = 16
    foreach b 4 3 2 1 0
      let bit = floor(r/w)
      let r = r - bit*w
      let w = w/2
      let lv = bit*vsup
      alter vt$b dc = $&lv
    end
    let near = 0
    if abs(c - lastc) = 1
      if abs(c) > abs(lastc)
        let near = 1
      end
    end
    if lastc = 0
      if abs(c) = 1
        let near = 1
      end
    end
    let sg = 1
    if c < 0
      let sg = -1
    end
    let guess = last + sg*slope
    let lo = guess - 0.0012
    let hi = guess + 0.0012
    let nmax = 4
    if near = 0
      let lo = -0.08
      let hi = 0.08
      let nmax = 10
    end
    let tries = 0
    while tries < 2
      let n = 0
      while n < nmax
        let x = (lo + hi)/2
        alter vamp dc = $&x
        tran 1p 255p 0 1p
        let qt = -1
        meas tran qt find v(q) at=250p
        if qt < -0.5
          echo "slicer: trim search run failed at code $&c"
          let runs_bad = runs_bad + 1
        end
        if qt > half
          let hi = x
        else
          let lo = x
        end
        destroy all
        let n = n + 1
      end
      let x = (lo + hi)/2
      let tries = 2
      if near = 1
        if abs(x - guess) > 0.0011
          let lo = -0.08
          let hi = 0.08
          let nmax = 10
          let tries = 1
          let near = 0
        end
      end
    end
    let offs[j] = 1000*x
    if abs(c - lastc) = 1
      if abs(c) > abs(lastc)
        let st = abs(x - last)
        let slope = st
        if 1000*st > step_max
          let step_max = 1000*st
        end
        if 1000*st < step_min
          let step_min = 1000*st
        end
      end
    end
    if lastc = 0
      if abs(c) = 1
        let st = abs(x - last)
        if 1000*st > step_max
          let step_max = 1000*st
        end
      end
    end
    if c = 0
      let off0 = 1000*x
    end
    if c = 31
      let offtop = 1000*x
    end
    if c = -31
      let offbot = 1000*x
    end
    let last = x
    let lastc = c
    if c = 31
      let last = off0/1000
      let lastc = 0
    end
    let j = j + 1
  end
  let range = offtop - off0
  if off0 - offbot < range
    let range = off0 - offbot
  end
  echo "trim_offset_code0_mv_d$dset = $&off0"
  echo "trim_offset_code31_mv_d$dset = $&offtop"
  echo "trim_offset_codem31_mv_d$dset = $&offbot"
  echo "trim_range_mv_d$dset = $&range"
  echo "trim_step_max_mv_d$dset = $&step_max"
  echo "trim_step_min_mv_d$dset = $&step_min"

  * time to q and sensitivity are taken around the trip point at trim code 0
  foreach b 5 4 3 2 1 0
    alter vt$b dc = 0
  end
  let thv = thv + off0/1000
  alter vthr dc = $&thv
  alter vtrm dc = 0
  alter vset dc = 50m

  * energy and reference kickback, alternating 5 mV so that q toggles every cycle
  alter valt dc = 1
  alter vcas dc = 0
  alter vamp dc = 5m
  tran 0.5p 700p 0 0.5p
  let tend = time[length(time)-1]
  if tend < 699e-12
    echo "slicer: transient stopped early at $&tend"
    let runs_bad = runs_bad + 1
  end
  meas tran ids avg i(vdds) from=182.5p to=682.5p
  let efj = -ids*vsup*period*1e15
  echo "energy_fj_d$dset = $&efj"
  meas tran vrp pp v(vdp) from=182.5p to=682.5p
  meas tran vrn pp v(vdn) from=182.5p to=682.5p
  let kick = 1000*(vrp + vrn)
  echo "ref_kickback_mv_d$dset = $&kick"
  destroy all

  * time to q at 5 mV, test edges 1, 3, 5 and 7 after set cycles of both signs
  alter valt dc = 0
  alter vcas dc = 1
  tran 0.5p 1000p 0 0.5p
  let tend = time[length(time)-1]
  if tend < 999e-12
    echo "slicer: transient stopped early at $&tend"
    let runs_bad = runs_bad + 1
  end
  * Edges 1 and 3 flip q and are timed. After edges 5 and 7 q must hold its level, checked 45 ps on.
  let tq = 0
  let n = 1
  while n < 8
    let te = edge0 + n*period
    let nr = n + 1
    let tqn = 1
    if n < 4
      meas tran tqn trig v(clk) val=$&half rise=$&nr targ v(q) val=$&half cross=1 td=$&te
    else
      let tchk = te + 45e-12
      meas tran qchk find v(q) at=$&tchk
      let want = 1
      if n > 6
        let want = 0
      end
      let tqn = 0
      if abs(qchk/vsup - want) > 0.5
        let tqn = 1
      end
    end
    if tqn > tq
      let tq = tqn
    end
    let n = n + 2
  end
  let tqps = tq*1e12
  echo "tq_5mv_ps_d$dset = $&tqps"
  if tqps > tq_worst
    let tq_worst = tqps
  end
  destroy all

  * sensitivity, bisection on a log scale between 1 uV and 5 mV with the same pattern
  let lo = log10(1e-6)
  let hi = log10(5e-3)
  let n = 0
  while n < 8
    let mid = (lo + hi)/2
    let a = 10^mid
    alter vamp dc = $&a
    tran 0.5p 1000p 0 0.5p
    let ok = 1
    let k = 1
    while k < 8
      let te = edge0 + k*period
      let kr = k + 1
      let tqk = 1
      if k < 4
        meas tran tqk trig v(clk) val=$&half rise=$&kr targ v(q) val=$&half cross=1 td=$&te
      else
        let tchk = te + period/2
        meas tran qchk find v(q) at=$&tchk
        let want = 1
        if k > 6
          let want = 0
        end
        let tqk = 0
        if abs(qchk/vsup - want) > 0.5
          let tqk = 1
        end
      end
      if tqk > period/2
        let ok = 0
      end
      if tqk < 0
        let ok = 0
      end
      let k = k + 2
    end
    if ok > 0
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let n = n + 1
  end
  let sens = 1000*10^hi
  echo "sensitivity_mv_d$dset = $&sens"
  if sens > sens_worst
    let sens_worst = sens
  end

end

echo "tq_5mv_ps = $&tq_worst"
echo "sensitivity_mv = $&sens_worst"
echo "runs_stopped_early = $&runs_bad"
.endc
.end
