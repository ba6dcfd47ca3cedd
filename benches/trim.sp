Slicer trim curve and trip point at the working thresholds

* supplies
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}

* 8 GHz clock, rising at 57.5 ps + n x 125 ps
Vck ckx 0 pulse(0 {vdd} 50p 15p 15p 47.5p 125p)
Rck ckx clk 25
Cw_clk clk 0 {0.2f*30*cfac*wire}

* references at the threshold through the DAC's 25 kohm output and its decoupling, with the other slicers' gates and the wire
Vrp rpx 0 {incm + thr/2}
Vrn rnx 0 {incm - thr/2}
Rrp rpx rp {25k*rfac}
Rrn rnx rn {25k*rfac}
Crp rp 0 {refcap*cfac + 0.2f*50*cfac*wire + 3f}
Crn rn 0 {refcap*cfac + 0.2f*50*cfac*wire + 3f}

* signal through the CTLE's 444 ohm load and 40 um of wire, a set cycle 60 mV under the trip and then one test
Vset pset 0 -60m
Vamp amp 0 0
Vcm cm 0 {incm}
Vsel sel 0 pulse(1 0 110p 10p 10p 1n 2n)
Bdat dat 0 v = v(sel)*(v(amp) + v(pset)) + (1-v(sel))*v(amp)
Bp inpx 0 v = v(cm) + v(dat)/2
Bn innx 0 v = v(cm) - v(dat)/2
Rip inpx inp {444*rfac*srcfac}
Rin innx inn {444*rfac*srcfac}
Cw_inp inp 0 {0.2f*40*cfac*wire + 5f}
Cw_inn inn 0 {0.2f*40*cfac*wire + 5f}

* slicer and its trim code
Xdut clk inp inn rp rn t5 t4 t3 t2 t1 t0 q qb vdds 0 slicer
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* phase slice loads
Xdec q 0 bit vdd 0 xor_dec
Xdly q 0 qd vdd 0 xor_dec
Cw_q q 0 {0.2f*5*cfac*wire}
Cw_qb qb 0 {0.15f*cfac*wire}
Cw_bit bit 0 {0.2f*20*cfac*wire}
Cw_qd qd 0 {0.2f*20*cfac*wire}

* The output latch has no DC state of its own, so the operating point starts it low.
.nodeset v(q)=0 v(qb)={vdd}

.csparam vsup={vdd}
.csparam thr={thr}
.csparam codestep={codestep}

.control
set num_threads=1
let half = vsup/2
let runs_bad = 0
let lo = 0
let hi = 0
let x = 0
let qt = 0
let tend = 0
let found = 0
let guess = 0
let halfwidth = 0

let thv = thr
let thmv = 1000*thv
echo "threshold_mv = $&thmv"

* codes in order of magnitude, each sign from code 0 outwards
let extra = 31 - codestep*floor(31/codestep)
let ncodes = 1 + 2*floor(31/codestep)
if extra > 0
  let ncodes = ncodes + 2
end
let clist = vector(ncodes)
let clist[0] = 0
let j = 1
let m = codestep
while m < 32
  let clist[j] = m
  let j = j + 1
  let m = m + codestep
end
if extra > 0
  let clist[j] = 31
  let j = j + 1
end
let m = codestep
while m < 32
  let clist[j] = -m
  let j = j + 1
  let m = m + codestep
end
if extra > 0
  let clist[j] = -31
end

let trips = vector(ncodes)
let last = thv
let slope = 0.002*codestep
let j = 0
while j < ncodes
  let c = clist[j]
  if c = -codestep
    let last = trips[0]
    let slope = -0.002*codestep
  end

  * set the pins, sign on t5
  let lv = 0
  if c < 0
    let lv = vsup
  end
  alter vt5 dc = $&lv
  let r = abs(c)
  let w = 16
  foreach b 4 3 2 1 0
    let bit = floor(r/w)
    let r = r - bit*w
    let w = w/2
    let lv = bit*vsup
    alter vt$b dc = $&lv
  end

  * bisect to 40 uV around the last trip plus the last step, widening the bracket when the result sits at its edge
  let guess = last + slope
  let halfwidth = 0.0016
  if j = 0
    let halfwidth = 0.064
  end
  let found = 0
  while found = 0
    let lo = guess - halfwidth
    let hi = guess + halfwidth
    while hi - lo > 40e-6
      let x = (lo + hi)/2
      alter vamp dc = $&x
      tran 1p 255p 0 1p
      let qt = -1
      meas tran qt find v(q) at=250p
      let tend = time[length(time)-1]
      if tend < 254e-12
        let runs_bad = runs_bad + 1
      end
      if qt > half
        let hi = x
      else
        let lo = x
      end
      destroy all
    end
    let found = 1
    if abs((lo + hi)/2 - guess) > halfwidth - 100e-6
      let found = 0
      let halfwidth = 4*halfwidth
      if halfwidth > 0.3
        echo "trim: no trip point found at code $&c"
        let runs_bad = runs_bad + 1
        let found = 1
      end
    end
  end
  let x = (lo + hi)/2
  let trips[j] = x
  if j > 0
    let slope = x - last
    if abs(c - clist[j-1]) < codestep
      let slope = slope*codestep/abs(c - clist[j-1])
    end
  end
  let last = x
  let cm = c
  let tripmv = 1000*x
  let shiftmv = 1000*(x - trips[0])
  echo "trip_mv code $&cm = $&tripmv shift $&shiftmv"
  let j = j + 1
end

* offset at code 0, range each way and steps between neighbouring codes
let off0 = 1000*(trips[0] - thv)
echo "offset_code0_mv = $&off0"
let top = 0
let bot = 0
let step_max = 0
let step_min = 1000
let backwards = 0
let j = 1
while j < ncodes
  let c = clist[j]
  let prev = trips[j-1]
  if c = -codestep
    let prev = trips[0]
  end
  let dstep = abs(c) - abs(clist[j-1])
  if c = -codestep
    let dstep = codestep
  end
  let st = 1000*(trips[j] - prev)
  if c < 0
    let st = -st
  end
  let st = st/dstep
  if st > step_max
    let step_max = st
  end
  if st < step_min
    let step_min = st
  end
  if st <= 0
    let backwards = backwards + 1
  end
  if c = 31
    let top = 1000*(trips[j] - trips[0])
  end
  if c = -31
    let bot = 1000*(trips[0] - trips[j])
  end
  let j = j + 1
end
echo "range_plus_mv = $&top"
echo "range_minus_mv = $&bot"
echo "step_max_mv = $&step_max"
echo "step_min_mv = $&step_min"
echo "steps_backwards = $&backwards"
echo "runs_stopped_early = $&runs_bad"
.endc
.end
