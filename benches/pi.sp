* Phase interpolator code sweep

* feed each block from its own supply
Vpi vpi 0 {vdd}
Vcv vcv 0 {vdd}
Vck vck 0 {vdd}

* drive quadrature clocks, Q lagging I by a quarter period
Vip sip 0 pulse(0.3 0.6 0 20p 20p 42.5p 125p)
Vin sin 0 pulse(0.6 0.3 0 20p 20p 42.5p 125p)
Vqp sqp 0 pulse(0.3 0.6 31.25p 20p 20p 42.5p 125p)
Vqn sqn 0 pulse(0.6 0.3 31.25p 20p 20p 42.5p 125p)
Rip sip ip 50
Rin sin in 50
Rqp sqp qp 50
Rqn sqn qn 50

* source the reference current
Iref vpi ibias 20u

* Gray code pins, written by the control script before the run
Vc0 c0 0 pwl(0 0 1n 0)
Vc1 c1 0 pwl(0 0 1n 0)
Vc2 c2 0 pwl(0 0 1n 0)
Vc3 c3 0 pwl(0 0 1n 0)
Vc4 c4 0 pwl(0 0 1n 0)
Vc5 c5 0 pwl(0 0 1n 0)

* build the clock path
Xpi ip in qp qn c5 c4 c3 c2 c1 c0 ibias outp outn vpi 0 pi
Xcv outp outn ck ckb vcv 0 cml2cmos
Xck ck ckb ck0 ck180 vck 0 clkbuf

* load each phase with three slicers, one divider input and 30 um of wire
Cl0 ck0 0 {7f*cfac}
Cl1 ck180 0 {7f*cfac}
Cw0 ck0 0 {0.2f*30*cfac*wire}
Cw1 ck180 0 {0.2f*30*cfac*wire}

* Give the floating dynamic flop nodes a path, or the operating point fails.
.option rshunt=1e9

.control
set num_threads=1

* Step through all 64 codes and the wrap to 0, one code every 440 ps. Bit n
* reaches its pin n x 20 ps late. When the next step changes a less delayed
* bit, stretch the dwell, so the next code cannot reach the output before
* this one is read.
let period = 125p
let dwell = 440p
let settle = 440p
let start = 1n
let skew = 20p
let edge = 10p
let nseg = 65
let vdd = @vpi[dc]

* find the bit that each step changes, the lowest set bit of the step's code
let changed = vector(nseg)
let s = 1
while s < nseg
  let m = s
  let k = 0
  while k < 5
    if m - 2*floor(m/2) > 0
      break
    end
    let m = m/2
    let k = k + 1
  end
  let changed[s] = k
  let s = s + 1
end

* time each step and its arrival at the pins
let starts = vector(nseg)
let changes = vector(nseg)
let starts[0] = start
let changes[0] = start - settle
let s = 1
while s < nseg
  let stretch = 0
  if s > 1
    let stretch = (changed[s-1] - changed[s])*skew - 35p
    if stretch < 0
      let stretch = 0
    end
  end
  let starts[s] = starts[s-1] + dwell + stretch
  let changes[s] = starts[s] + changed[s]*skew
  let s = s + 1
end
let tstop = starts[nseg-1] + changed[nseg-1]*skew + settle + 2*period

* toggle each pin at the steps that change its bit
foreach bit 0 1 2 3 4 5
  let count = 0
  let s = 1
  while s < nseg
    if changed[s] = $bit
      let count = count + 1
    end
    let s = s + 1
  end
  let points = vector(2 + 4*count)*0
  let level = 0
  let n = 2
  let s = 1
  while s < nseg
    if changed[s] = $bit
      let at = starts[s] + $bit*skew
      let points[n] = at
      let points[n+1] = level
      let level = vdd - level
      let points[n+2] = at + edge
      let points[n+3] = level
      let n = n + 4
    end
    let s = s + 1
  end
  alter vc$bit pwl = points
end

* Keep only the traces read below. With every node kept, each vector lookup
* in the loops searches the whole plot and the readout costs about 40 s.
save v(ip) v(ck0) v(ck) v(vpi) i(vpi) i(vcv) i(vck)
tran 0.5p $&tstop 0 4p

* check that the run finished
let tend = time[length(time)-1]
if tend < tstop*0.999
  echo "error: transient stopped at $&tend"
  quit
end

* take the rising crossing of ip as the phase reference
let half = v(vpi)[0]/2
meas tran tref when v(ip)=0.45 rise=2

* find every ck0 crossing
echo "collecting ck0 crossings"
let tv = time
let wave = v(ck0) - half
let npoints = length(tv)
let rises = vector(2000)
let falls = vector(2000)
let edges = vector(4000)
let nrise = 0
let nfall = 0
let nedge = 0
let i = 1
while i < npoints
  let a = wave[i-1]
  let b = wave[i]
  if a < 0
    if b >= 0
      let tc = tv[i-1] + (tv[i]-tv[i-1])*a/(a-b)
      let rises[nrise] = tc
      let nrise = nrise + 1
      let edges[nedge] = tc
      let nedge = nedge + 1
    end
  end
  if a >= 0
    if b < 0
      let tc = tv[i-1] + (tv[i]-tv[i-1])*a/(a-b)
      let falls[nfall] = tc
      let nfall = nfall + 1
      let edges[nedge] = tc
      let nedge = nedge + 1
    end
  end
  let i = i + 1
end

* read each code at the first rising edge 440 ps after its changing bit arrives
let phase = vector(nseg)
let found = 0
let segment = 0
let r = 0
while segment < nseg
  let after = changes[segment] + settle
  while r < nrise - 1
    if rises[r] >= after
      break
    end
    let r = r + 1
  end
  if rises[r] >= after
    let offset = rises[r] - tref
    let phase[segment] = (offset - period*floor(offset/period))*1e12
    let found = found + 1
  end
  let segment = segment + 1
end

* wrap the steps into half a period either way
let minstep = 1e3
let maxstep = -1e3
let k = 0
while k < nseg - 1
  let step = phase[k+1] - phase[k]
  if step > 62.5
    let step = step - 125
  end
  if step <= -62.5
    let step = step + 125
  end
  if step < minstep
    let minstep = step
  end
  if step > maxstep
    let maxstep = step
  end
  let k = k + 1
end

* Unwrap the curve from code 0 and measure its deviation from a slope of
* one period over 64 codes, half its span
let devmin = 1e3
let devmax = -1e3
let unwrapped = phase[0]
let k = 0
while k < nseg - 1
  if k > 0
    let step = phase[k] - phase[k-1]
    if step > 62.5
      let step = step - 125
    end
    if step <= -62.5
      let step = step + 125
    end
    let unwrapped = unwrapped + step
  end
  let deviation = unwrapped - k*125/64
  if deviation < devmin
    let devmin = deviation
  end
  if deviation > devmax
    let devmax = deviation
  end
  let k = k + 1
end
let inl = (devmax - devmin)/2

* find the shortest high or low pulse
let minpulse = 1e3
let k = 1
while k < nedge
  if edges[k-1] > start
    let width = (edges[k] - edges[k-1])*1e12
    if width < minpulse
      let minpulse = width
    end
  end
  let k = k + 1
end

* measure the power of each block
meas tran ipi avg i(vpi) from=start to=tstop
meas tran icv avg i(vcv) from=start to=tstop
meas tran ick avg i(vck) from=start to=tstop
let pipw = -ipi*v(vpi)[0]*1e6
let pcvw = -icv*v(vpi)[0]*1e6
let pckw = -ick*v(vpi)[0]*1e6

* measure the converter duty cycle
meas tran ckhigh avg v(ck) from=start to=tstop
let duty = 100*ckhigh/v(vpi)[0]

* print the curve and the figures
let k = 0
while k < nseg
  let code = k - 64*floor(k/64)
  let value = phase[k]
  echo "curve $&code $&value"
  let k = k + 1
end
let codes = found - 1
echo "codes = $&codes"
echo "min_step_ps = $&minstep"
echo "max_step_ps = $&maxstep"
echo "inl_ps = $&inl"
echo "min_pulse_ps = $&minpulse"
echo "duty_pct = $&duty"
echo "pi_power_uw = $&pipw"
echo "cml2cmos_power_uw = $&pcvw"
echo "clkbuf_power_uw = $&pckw"
.endc
.end
