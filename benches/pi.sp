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

* step the Gray code, bit n delayed by n x 20 ps
Vc5 c5 0 pwl(0 0
+ 15295.0p 0 15305.0p {vdd}
+ 29555.0p {vdd} 29565.0p 0)
Vc4 c4 0 pwl(0 0
+ 8155.0p 0 8165.0p {vdd}
+ 22415.0p {vdd} 22425.0p 0)
Vc3 c3 0 pwl(0 0
+ 4585.0p 0 4595.0p {vdd}
+ 11705.0p {vdd} 11715.0p 0
+ 18845.0p 0 18855.0p {vdd}
+ 25965.0p {vdd} 25975.0p 0)
Vc2 c2 0 pwl(0 0
+ 2800.0p 0 2810.0p {vdd}
+ 6350.0p {vdd} 6360.0p 0
+ 9920.0p 0 9930.0p {vdd}
+ 13470.0p {vdd} 13480.0p 0
+ 17060.0p 0 17070.0p {vdd}
+ 20610.0p {vdd} 20620.0p 0
+ 24180.0p 0 24190.0p {vdd}
+ 27730.0p {vdd} 27740.0p 0)
Vc1 c1 0 pwl(0 0
+ 1900.0p 0 1910.0p {vdd}
+ 3665.0p {vdd} 3675.0p 0
+ 5450.0p 0 5460.0p {vdd}
+ 7215.0p {vdd} 7225.0p 0
+ 9020.0p 0 9030.0p {vdd}
+ 10785.0p {vdd} 10795.0p 0
+ 12570.0p 0 12580.0p {vdd}
+ 14335.0p {vdd} 14345.0p 0
+ 16160.0p 0 16170.0p {vdd}
+ 17925.0p {vdd} 17935.0p 0
+ 19710.0p 0 19720.0p {vdd}
+ 21475.0p {vdd} 21485.0p 0
+ 23280.0p 0 23290.0p {vdd}
+ 25045.0p {vdd} 25055.0p 0
+ 26830.0p 0 26840.0p {vdd}
+ 28595.0p {vdd} 28605.0p 0)
Vc0 c0 0 pwl(0 0
+ 1440.0p 0 1450.0p {vdd}
+ 2320.0p {vdd} 2330.0p 0
+ 3205.0p 0 3215.0p {vdd}
+ 4085.0p {vdd} 4095.0p 0
+ 4990.0p 0 5000.0p {vdd}
+ 5870.0p {vdd} 5880.0p 0
+ 6755.0p 0 6765.0p {vdd}
+ 7635.0p {vdd} 7645.0p 0
+ 8560.0p 0 8570.0p {vdd}
+ 9440.0p {vdd} 9450.0p 0
+ 10325.0p 0 10335.0p {vdd}
+ 11205.0p {vdd} 11215.0p 0
+ 12110.0p 0 12120.0p {vdd}
+ 12990.0p {vdd} 13000.0p 0
+ 13875.0p 0 13885.0p {vdd}
+ 14755.0p {vdd} 14765.0p 0
+ 15700.0p 0 15710.0p {vdd}
+ 16580.0p {vdd} 16590.0p 0
+ 17465.0p 0 17475.0p {vdd}
+ 18345.0p {vdd} 18355.0p 0
+ 19250.0p 0 19260.0p {vdd}
+ 20130.0p {vdd} 20140.0p 0
+ 21015.0p 0 21025.0p {vdd}
+ 21895.0p {vdd} 21905.0p 0
+ 22820.0p 0 22830.0p {vdd}
+ 23700.0p {vdd} 23710.0p 0
+ 24585.0p 0 24595.0p {vdd}
+ 25465.0p {vdd} 25475.0p 0
+ 26370.0p 0 26380.0p {vdd}
+ 27250.0p {vdd} 27260.0p 0
+ 28135.0p 0 28145.0p {vdd}
+ 29015.0p {vdd} 29025.0p 0)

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
let tend = 0
tran 0.5p 30.245n 0 4p

* check that the run finished
let tstop = 3.0245e-08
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

* measure each code at the first rising edge 440 ps after its changing bit
let period = 1.2500e-10
let start = 1.0000e-09
compose changes values 5.6000e-10 1.4400e-09 1.9000e-09 2.3200e-09 2.8000e-09 3.2050e-09 3.6650e-09 4.0850e-09 4.5850e-09 4.9900e-09 5.4500e-09 5.8700e-09 6.3500e-09 6.7550e-09 7.2150e-09 7.6350e-09 8.1550e-09 8.5600e-09 9.0200e-09 9.4400e-09 9.9200e-09 1.0325e-08 1.0785e-08 1.1205e-08 1.1705e-08 1.2110e-08 1.2570e-08 1.2990e-08 1.3470e-08 1.3875e-08 1.4335e-08 1.4755e-08 1.5295e-08 1.5700e-08 1.6160e-08 1.6580e-08 1.7060e-08 1.7465e-08 1.7925e-08 1.8345e-08 1.8845e-08 1.9250e-08 1.9710e-08 2.0130e-08 2.0610e-08 2.1015e-08 2.1475e-08 2.1895e-08 2.2415e-08 2.2820e-08 2.3280e-08 2.3700e-08 2.4180e-08 2.4585e-08 2.5045e-08 2.5465e-08 2.5965e-08 2.6370e-08 2.6830e-08 2.7250e-08 2.7730e-08 2.8135e-08 2.8595e-08 2.9015e-08 2.9555e-08
let phase = vector(65)
let found = 0
let segment = 0
let r = 0
while segment < 65
  let after = changes[segment] + 4.4000e-10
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
while k < 64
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
while k < 65
  let code = k - 64*floor(k/64)
  let value = phase[k]
  echo "curve $&code $&value"
  let k = k + 1
end
let codes = found - 1
echo "codes = $&codes"
echo "min_step_ps = $&minstep"
echo "max_step_ps = $&maxstep"
echo "min_pulse_ps = $&minpulse"
echo "duty_pct = $&duty"
echo "pi_power_uw = $&pipw"
echo "cml2cmos_power_uw = $&pcvw"
echo "clkbuf_power_uw = $&pckw"
.endc
.end
