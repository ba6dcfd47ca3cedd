* Demux timing, even and odd streams

.param ddel=45p dstep=2p

* power the dividers and the demuxes separately
* The demux supply feeds both word clocks and six demuxes, two of them with data.
* The supplies ramp up from zero, because the operating point of the latch
* loops does not converge at -40 C with the supply on.
Vdiv vdd_div 0 pwl(0 0 50p {vdd})
Vdmx vdd_dmx 0 pwl(0 0 50p {vdd})

* drive ck0 and ck180 with 15 ps edges
Vck0 ck0_drv 0 pulse(0 {vdd} 0 15p 15p 47.5p 125p)
Vck180 ck180_drv 0 pulse({vdd} 0 0 15p 15p 47.5p 125p)
Rck0 ck0_drv ck0 50
Rck180 ck180_drv ck180 50

* load each phase with three slicer clock pins and a 30 um spine
Cck0 ck0 0 {6f + 0.2f*30*cfac*wire}
Cck180 ck180 0 {6f + 0.2f*30*cfac*wire}

* divide ck0 to 4 GHz and i4 to 2 GHz
Xdiv4 ck0 ck180 i4 i4b q4 q4b vdd_div 0 div2
Xdiv2g i4 i4b clk2g clk2gb q2 q2b vdd_div 0 div2

* demultiplex the even stream on q4b and the odd stream on i4
* Each word clock also drives the two other demuxes of its phase slice, with
* their data held low.
Xck2e clk2g clk2de clk2dbe vdd_dmx 0 phase_clk2
Xck2o clk2g clk2do clk2dbo vdd_dmx 0 phase_clk2
Xeven q4b q4 clk2de clk2dbe de qe3 qe2 qe1 qe0 vdd_dmx 0 demux
Xodd i4 i4b clk2do clk2dbo do qo3 qo2 qo1 qo0 vdd_dmx 0 demux
Xeven1 q4b q4 clk2de clk2dbe 0 ne13 ne12 ne11 ne10 vdd_dmx 0 demux
Xeven2 q4b q4 clk2de clk2dbe 0 ne23 ne22 ne21 ne20 vdd_dmx 0 demux
Xodd1 i4 i4b clk2do clk2dbo 0 no13 no12 no11 no10 vdd_dmx 0 demux
Xodd2 i4 i4b clk2do clk2dbo 0 no23 no22 no21 no20 vdd_dmx 0 demux
Cw_clk2de clk2de 0 {0.2f*20*cfac*wire}
Cw_clk2dbe clk2dbe 0 {0.2f*20*cfac*wire}
Cw_clk2do clk2do 0 {0.2f*20*cfac*wire}
Cw_clk2dbo clk2dbo 0 {0.2f*20*cfac*wire}

* load the clock routes, 20 um to the demuxes and 40 um for clk2g
Cw_i4 i4 0 {0.2f*20*cfac*wire}
Cw_i4b i4b 0 {0.2f*20*cfac*wire}
Cw_q4 q4 0 {0.2f*20*cfac*wire}
Cw_q4b q4b 0 {0.2f*20*cfac*wire}
Cw_clk2g clk2g 0 {0.2f*40*cfac*wire}
Cw_clk2gb clk2gb 0 {0.15f*cfac*wire}
Cw_q2 q2 0 {0.15f*cfac*wire}
Cw_q2b q2b 0 {0.15f*cfac*wire}

* send each stream ddel after its clock edge, and from bit 24 on move
* every bit dstep further
Vde de_drv 0 pwl(
+ 0 0 {625p+ddel} 0 {640p+ddel} {vdd} {750p+ddel} {vdd} {765p+ddel} 0 {1000p+ddel} 0 {1015p+ddel} {vdd}
+ {1125p+ddel} {vdd} {1140p+ddel} 0 {1375p+ddel} 0 {1390p+ddel} {vdd} {1625p+ddel} {vdd} {1640p+ddel} 0
+ {1750p+ddel} 0 {1765p+ddel} {vdd} {2000p+ddel} {vdd} {2015p+ddel} 0 {2125p+ddel} 0 {2140p+ddel} {vdd}
+ {2250p+ddel} {vdd} {2265p+ddel} 0 {2375p+ddel} 0 {2390p+ddel} {vdd} {2625p+ddel} {vdd} {2640p+ddel} 0
+ {2750p+ddel} 0 {2765p+ddel} {vdd} {3250p+ddel} {vdd} {3265p+ddel} 0
+ {3375p+ddel+1*dstep} 0 {3390p+ddel+1*dstep} {vdd} {3625p+ddel+3*dstep} {vdd} {3640p+ddel+3*dstep} 0
+ {4000p+ddel+6*dstep} 0 {4015p+ddel+6*dstep} {vdd} {4250p+ddel+8*dstep} {vdd} {4265p+ddel+8*dstep} 0
+ {4375p+ddel+9*dstep} 0 {4390p+ddel+9*dstep} {vdd} {4500p+ddel+10*dstep} {vdd} {4515p+ddel+10*dstep} 0
+ {4750p+ddel+12*dstep} 0 {4765p+ddel+12*dstep} {vdd}
+ {4875p+ddel+13*dstep} {vdd} {4890p+ddel+13*dstep} 0
+ {5000p+ddel+14*dstep} 0 {5015p+ddel+14*dstep} {vdd}
+ {5375p+ddel+17*dstep} {vdd} {5390p+ddel+17*dstep} 0
+ {5500p+ddel+18*dstep} 0 {5515p+ddel+18*dstep} {vdd}
+ {5875p+ddel+21*dstep} {vdd} {5890p+ddel+21*dstep} 0
+ {6125p+ddel+23*dstep} 0 {6140p+ddel+23*dstep} {vdd}
+ {6375p+ddel+25*dstep} {vdd} {6390p+ddel+25*dstep} 0
+ {6625p+ddel+27*dstep} 0 {6640p+ddel+27*dstep} {vdd}
+ {6750p+ddel+28*dstep} {vdd} {6765p+ddel+28*dstep} 0
+ {6875p+ddel+29*dstep} 0 {6890p+ddel+29*dstep} {vdd}
+ {7000p+ddel+30*dstep} {vdd} {7015p+ddel+30*dstep} 0
+ {7125p+ddel+31*dstep} 0 {7140p+ddel+31*dstep} {vdd}
+ {7250p+ddel+32*dstep} {vdd} {7265p+ddel+32*dstep} 0
+ {7375p+ddel+33*dstep} 0 {7390p+ddel+33*dstep} {vdd}
+ {8250p+ddel+40*dstep} {vdd} {8265p+ddel+40*dstep} 0
+ {9000p+ddel+46*dstep} 0 {9015p+ddel+46*dstep} {vdd}
+ {9125p+ddel+47*dstep} {vdd} {9140p+ddel+47*dstep} 0
+ )
Vdo do_drv 0 pwl(
+ 0 0 {1062.5p+ddel} 0 {1077.5p+ddel} {vdd} {1187.5p+ddel} {vdd} {1202.5p+ddel} 0
+ {1812.5p+ddel} 0 {1827.5p+ddel} {vdd} {2062.5p+ddel} {vdd} {2077.5p+ddel} 0
+ {2562.5p+ddel} 0 {2577.5p+ddel} {vdd} {2687.5p+ddel} {vdd} {2702.5p+ddel} 0
+ {2812.5p+ddel} 0 {2827.5p+ddel} {vdd} {2937.5p+ddel} {vdd} {2952.5p+ddel} 0
+ {3312.5p+ddel} 0 {3327.5p+ddel} {vdd} {3812.5p+ddel+4*dstep} {vdd} {3827.5p+ddel+4*dstep} 0
+ {4062.5p+ddel+6*dstep} 0 {4077.5p+ddel+6*dstep} {vdd}
+ {4187.5p+ddel+7*dstep} {vdd} {4202.5p+ddel+7*dstep} 0
+ {4562.5p+ddel+10*dstep} 0 {4577.5p+ddel+10*dstep} {vdd}
+ {4687.5p+ddel+11*dstep} {vdd} {4702.5p+ddel+11*dstep} 0
+ {4812.5p+ddel+12*dstep} 0 {4827.5p+ddel+12*dstep} {vdd}
+ {5062.5p+ddel+14*dstep} {vdd} {5077.5p+ddel+14*dstep} 0
+ {5312.5p+ddel+16*dstep} 0 {5327.5p+ddel+16*dstep} {vdd}
+ {5687.5p+ddel+19*dstep} {vdd} {5702.5p+ddel+19*dstep} 0
+ {5812.5p+ddel+20*dstep} 0 {5827.5p+ddel+20*dstep} {vdd}
+ {5937.5p+ddel+21*dstep} {vdd} {5952.5p+ddel+21*dstep} 0
+ {6062.5p+ddel+22*dstep} 0 {6077.5p+ddel+22*dstep} {vdd}
+ {6187.5p+ddel+23*dstep} {vdd} {6202.5p+ddel+23*dstep} 0
+ {6437.5p+ddel+25*dstep} 0 {6452.5p+ddel+25*dstep} {vdd}
+ {7062.5p+ddel+30*dstep} {vdd} {7077.5p+ddel+30*dstep} 0
+ {7187.5p+ddel+31*dstep} 0 {7202.5p+ddel+31*dstep} {vdd}
+ {7312.5p+ddel+32*dstep} {vdd} {7327.5p+ddel+32*dstep} 0
+ {7812.5p+ddel+36*dstep} 0 {7827.5p+ddel+36*dstep} {vdd}
+ {8187.5p+ddel+39*dstep} {vdd} {8202.5p+ddel+39*dstep} 0
+ {8562.5p+ddel+42*dstep} 0 {8577.5p+ddel+42*dstep} {vdd}
+ {8687.5p+ddel+43*dstep} {vdd} {8702.5p+ddel+43*dstep} 0
+ {8937.5p+ddel+45*dstep} 0 {8952.5p+ddel+45*dstep} {vdd}
+ {9062.5p+ddel+46*dstep} {vdd} {9077.5p+ddel+46*dstep} 0
+ )
Rde de_drv de 100
Rdo do_drv do 100
Cw_de de 0 {0.2f*20*cfac*wire}
Cw_do do 0 {0.2f*20*cfac*wire}

* load each output with a 40 um wire and a logic input
Cq_e0 qe0 0 {0.2f*40*cfac*wire + 1f}
Cq_e1 qe1 0 {0.2f*40*cfac*wire + 1f}
Cq_e2 qe2 0 {0.2f*40*cfac*wire + 1f}
Cq_e3 qe3 0 {0.2f*40*cfac*wire + 1f}
Cq_o0 qo0 0 {0.2f*40*cfac*wire + 1f}
Cq_o1 qo1 0 {0.2f*40*cfac*wire + 1f}
Cq_o2 qo2 0 {0.2f*40*cfac*wire + 1f}
Cq_o3 qo3 0 {0.2f*40*cfac*wire + 1f}

.control
* store the PRBS7 bits sent at 16 Gb/s, even bits on de and odd bits on do
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0

set nflat = 24
set run = 0
set errors = 0
set checked = 0
set offset = -1
set failed = 0
set setup_margin = 0
set hold_margin = 0
set tco_min = 1
set tco_max = 0
set ramp_end_setup = 0
set ramp_end_hold = 0

repeat 2

* set the delays of this run
if $run = 0
  set d0 = 45e-12
  set ds = 2e-12
  alterparam ddel=45p
  alterparam dstep=2p
  echo "run 1 of 2: data 45 ps after the clock, then 2 ps later on each bit"
else
  set d0 = 25e-12
  set ds = -2e-12
  alterparam ddel=25p
  alterparam dstep=-2p
  echo "run 2 of 2: data 25 ps after the clock, then 2 ps earlier on each bit"
end
reset
tran 0.5p 8n 0 2p

* check that the run finished
let tend = time[length(time)-1]
if tend < 7.99n
  echo "error: transient stopped at $&tend s"
  set failed = 1
end

* find the first word edge and the supply currents
let vd = v(vdd_div)[length(time)-1]
let h = vd/2
meas tran tf0 when v(clk2g)=$&h fall=1 td=1.1n
meas tran idiv avg i(vdiv) from=1.5n to=3.5n
meas tran idmx avg i(vdmx) from=1.5n to=3.5n
if $run = 0
  let pdiv = -idiv*vd*1e6
  let pdmx = -idmx*vd*1e6/2
  set power_div = "$&pdiv"
  set power_demux = "$&pdmx"
end

* sample each word on the rising edge of clk2
set tend = "$&tend"
set tf0 = "$&tf0"
set h = "$&h"
linearize v(clk2g) v(qe0) v(qe1) v(qe2) v(qe3) v(qo0) v(qo1) v(qo2) v(qo3)
let dt = time[1] - time[0]
let nw = floor(($tend - $tf0 - 300p)/500p) + 1
let rx = vector(8*nw)*0
let k = 0
while k < nw
  let is = floor(($tf0 + 500p*k + 250p - time[0])/dt + 0.5)
  let rx[8*k] = v(qe0)[is] gt $h
  let rx[8*k+1] = v(qo0)[is] gt $h
  let rx[8*k+2] = v(qe1)[is] gt $h
  let rx[8*k+3] = v(qo1)[is] gt $h
  let rx[8*k+4] = v(qe2)[is] gt $h
  let rx[8*k+5] = v(qo2)[is] gt $h
  let rx[8*k+6] = v(qe3)[is] gt $h
  let rx[8*k+7] = v(qo3)[is] gt $h
  let k = k + 1
end

* align the first three words with the pattern, even bit first
if $run = 0
  let best = 1000
  let mbest = -1
  let m = 0
  while m <= length(sent) - length(rx)
    let e = 0
    let i = 0
    while i < 24
      let e = e + (rx[i] ne sent[m+i])
      let i = i + 1
    end
    if e < best
      let best = e
      let mbest = m
    end
    let m = m + 2
  end
  set offset = "$&mbest"
  echo "word alignment: bit 0 of the first word is sent bit $offset"
end

* compare, and follow the delay ramp to its first failure
let nerr = 0
let lastpass = $d0
let found = 0
let i = 0
while i < length(rx)
  let g = $offset + i
  let n = floor(g/2)
  let ok = rx[i] eq sent[g]
  if n < $nflat
    let nerr = nerr + 1 - ok
  else
    if found = 0
      if ok = 0
        let found = 1
      else
        if $run = 0
          if sent[g] ne sent[g-2]
            let lastpass = $d0 + $ds*(n - $nflat)
          end
        else
          if g + 2 < length(sent)
            if sent[g+2] ne sent[g]
              let lastpass = $d0 + $ds*(n + 1 - $nflat)
            end
          end
        end
      end
    end
  end
  let i = i + 1
end
let checked = $checked + length(rx)
let errors = $errors + nerr
set checked = "$&checked"
set errors = "$&errors"
let margin = abs(lastpass - $d0)*1e12
if $run = 0
  set setup_margin = "$&margin"
  set ramp_end_setup = "$&found"
else
  set hold_margin = "$&margin"
  set ramp_end_hold = "$&found"
end
echo "errors at the fixed delay: $&nerr"

* time each output change from the falling edge of clk2
let tmin = $tco_min
let tmax = $tco_max
let k = 1
while k < nw
  let tf = $tf0 + 500p*k
  let i0 = floor((tf - time[0])/dt)
  let i1 = i0 + floor(200p/dt)
  let j = 0
  foreach out qe0 qo0 qe1 qo1 qe2 qo2 qe3 qo3
    let now = rx[8*k + j]
    if now ne rx[8*k - 8 + j]
      let w = v($out)[i0,i1]
      if now = 1
        let cnt = mean(w lt $h)*length(w)
      else
        let cnt = mean(w gt $h)*length(w)
      end
      let tco = time[i0] + cnt*dt - tf
      if tco < tmin
        let tmin = tco
      end
      if tco > tmax
        let tmax = tco
      end
    end
    let j = j + 1
  end
  let k = k + 1
end
set tco_min = "$&tmin"
set tco_max = "$&tmax"

let runnext = $run + 1
set run = "$&runnext"
end

* report the figures
let tcomin = $tco_min*1e12
let tcomax = $tco_max*1e12
echo "bits_checked = $checked"
echo "errors = $errors"
echo "setup_margin_ps = $setup_margin"
echo "hold_margin_ps = $hold_margin"
echo "tco_min_ps = $&tcomin"
echo "tco_max_ps = $&tcomax"
echo "power_dividers_uw = $power_div"
echo "power_phase_demuxes_uw = $power_demux"
if $ramp_end_setup = 0
  echo "note: no setup failure within the ramp, the setup margin is a lower bound"
end
if $ramp_end_hold = 0
  echo "note: no hold failure within the ramp, the hold margin is a lower bound"
end
if $failed = 1
  echo "run_failed = 1"
end
.endc
.end
