Threshold DAC against the CTLE's output common mode

* supplies, the DAC and the slicers on their own sources for the power figure
Vdd vdd 0 {vdd}
Vdac vdac 0 {vdd}
Vdds vdds 0 {vdd}
Iref vdd iref 20u
Xbias iref ictle ipi vdd 0 bias
Rpi ipi 0 15k

* quiet input, both legs held at 0 V through 50 ohm and the coupling
Vsp sp 0 0
Vsn sn 0 0
Rsp sp cp 50
Rsn sn cn 50
Ccp cp rxp 100n
Ccn cn rxn 100n

* pads, termination and CTLE at code 3
Xpadp rxp inp vdd 0 pad_esd
Xpadn rxn inn vdd 0 pad_esd
Xterm inp inn vcm vdd 0 term
Xctle inp inn outp outn pk1 pk0 cal ictle vdd 0 ctle
Vpk1 pk1 0 {vdd}
Vpk0 pk0 0 {vdd}
Vcal cal 0 0

* threshold DAC
Xdac d5 d4 d3 d2 d1 d0 e6 e5 e4 e3 e2 e1 e0 vdp vdn vep ven outp outn ictle vdac 0 thr_dac

* D at 20 for the transient
Vd5 d5x 0 dc 0
Vd4 d4x 0 dc {vdd}
Vd3 d3x 0 dc 0
Vd2 d2x 0 dc {vdd}
Vd1 d1x 0 dc 0
Vd0 d0x 0 dc 0

* E steps from +40 to -40 at 12 ns, 20 ps edges
Ve6 e6x 0 dc 0 pwl(0 0 12n 0 12.02n {vdd})
Ve5 e5x 0 dc 0 pwl(0 {vdd} 12n {vdd} 12.02n 0)
Ve4 e4x 0 dc 0 pwl(0 0 12n 0 12.02n {vdd})
Ve3 e3x 0 dc 0 pwl(0 {vdd} 12n {vdd} 12.02n {vdd})
Ve2 e2x 0 dc 0 pwl(0 0 12n 0)
Ve1 e1x 0 dc 0 pwl(0 0 12n 0)
Ve0 e0x 0 dc 0 pwl(0 0 12n 0)

* code register outputs, 1 kohm each
Rd5 d5x d5 1k
Rd4 d4x d4 1k
Rd3 d3x d3 1k
Rd2 d2x d2 1k
Rd1 d1x d1 1k
Rd0 d0x d0 1k
Re6 e6x e6 1k
Re5 e5x e5 1k
Re4 e4x e4 1k
Re3 e3x e3 1k
Re2 e2x e2 1k
Re1 e1x e1 1k
Re0 e0x e0 1k

* 8 GHz clocks, 15 ps edges, through 25 ohm
Vck0 ck0x 0 pulse(0 {vdd} 50p 15p 15p 47.5p 125p)
Vck1 ck1x 0 pulse({vdd} 0 50p 15p 15p 47.5p 125p)
Rck0 ck0x ck0 25
Rck1 ck1x ck180 25
Cw_ck0 ck0 0 {0.2f*30*cfac*wire}
Cw_ck180 ck180 0 {0.2f*30*cfac*wire}

* six slicers, trims at zero
Xhi0 ck0 outp outn vdp vdn 0 0 0 0 0 0 qhi0 qhib0 vdds 0 slicer
Xlo0 ck0 outp outn vdn vdp 0 0 0 0 0 0 qlo0 qlob0 vdds 0 slicer
Xerr0 ck0 outp outn vep ven 0 0 0 0 0 0 qerr0 qerrb0 vdds 0 slicer
Xhi1 ck180 outp outn vdp vdn 0 0 0 0 0 0 qhi1 qhib1 vdds 0 slicer
Xlo1 ck180 outp outn vdn vdp 0 0 0 0 0 0 qlo1 qlob1 vdds 0 slicer
Xerr1 ck180 outp outn vep ven 0 0 0 0 0 0 qerr1 qerrb1 vdds 0 slicer

* slicer loads, decoders and demux inputs
Xdec0 qhi0 qlo0 bit0 vdds 0 xor_dec
Xdec1 qhi1 qlo1 bit1 vdds 0 xor_dec
Cdm_hi0 qhi0 0 1f
Cdm_hi1 qhi1 0 1f
Cdm_err0 qerr0 0 1f
Cdm_err1 qerr1 0 1f
Cdm_bit0 bit0 0 1f
Cdm_bit1 bit1 0 1f
Cw_qhi0 qhi0 0 {0.2f*20*cfac*wire}
Cw_qhi1 qhi1 0 {0.2f*20*cfac*wire}
Cw_qlo0 qlo0 0 {0.2f*20*cfac*wire}
Cw_qlo1 qlo1 0 {0.2f*20*cfac*wire}
Cw_qerr0 qerr0 0 {0.2f*20*cfac*wire}
Cw_qerr1 qerr1 0 {0.2f*20*cfac*wire}
Cw_bit0 bit0 0 {0.2f*20*cfac*wire}
Cw_bit1 bit1 0 {0.2f*20*cfac*wire}
Cw_qhib0 qhib0 0 {0.15f*cfac*wire}
Cw_qhib1 qhib1 0 {0.15f*cfac*wire}
Cw_qlob0 qlob0 0 {0.15f*cfac*wire}
Cw_qlob1 qlob1 0 {0.15f*cfac*wire}
Cw_qerrb0 qerrb0 0 {0.15f*cfac*wire}
Cw_qerrb1 qerrb1 0 {0.15f*cfac*wire}

* long nets of the lane
Cw_outp outp 0 {0.2f*40*cfac*wire} $ 40 um CTLE to six slicers
Cw_outn outn 0 {0.2f*40*cfac*wire} $ 40 um CTLE to six slicers
Cw_vdp vdp 0 {0.2f*50*cfac*wire} $ 50 um DAC to four slicers
Cw_vdn vdn 0 {0.2f*50*cfac*wire} $ 50 um DAC to four slicers
Cw_vep vep 0 {0.2f*50*cfac*wire} $ 50 um DAC to two slicers
Cw_ven ven 0 {0.2f*50*cfac*wire} $ 50 um DAC to two slicers
Cw_ictle ictle 0 {0.2f*30*cfac*wire} $ 30 um bias to CTLE

.csparam vsup={vdd}

.control
set num_threads=1

* step D over its range at the operating point
let dlist = vector(2)
foreach code 0 63
  let value = $code
  let k = 0
  foreach bit d0 d1 d2 d3 d4 d5
    let level = vsup*(floor(value/2^k) - 2*floor(value/2^(k+1)))
    alter v$bit dc = $&level
    let k = k + 1
  end
  op
  let dlist[floor(value/63)] = v(vdp) - v(vdn)
  destroy all
end
let dstep = (dlist[1] - dlist[0])/63*1000

* step E from +63 to -64, D back at 20
let elist = vector(2)
let value = 20
let k = 0
foreach bit d0 d1 d2 d3 d4 d5
  let level = vsup*(floor(value/2^k) - 2*floor(value/2^(k+1)))
  alter v$bit dc = $&level
  let k = k + 1
end
foreach code 63 64
  let value = $code
  let k = 0
  foreach bit e0 e1 e2 e3 e4 e5 e6
    let level = vsup*(floor(value/2^k) - 2*floor(value/2^(k+1)))
    alter v$bit dc = $&level
    let k = k + 1
  end
  op
  let elist[floor(value/64)] = v(vep) - v(ven)
  echo "operating point at E pins $code: CTLE $&v(outp) $&v(outn), DAC $&v(vdp) $&v(vdn) $&v(vep) $&v(ven)"
  destroy all
end
let estep = (elist[0] - elist[1])/127*1000
echo "d_step_mv = $&dstep"
echo "e_step_mv = $&estep"

* run the clocked slicers, E steps at 12 ns
let tstop = 42e-9
tran 1p 42n 0 2p

* check that the run finished
let tend = time[length(time)-1]
if tend < tstop*0.999
  echo "error: transient stopped at $&tend"
  quit
end

* midpoints against the CTLE, before the step and at its end
let cm = (v(outp) + v(outn))/2
let mid_d = (v(vdp) + v(vdn))/2 - cm
let mid_e = (v(vep) + v(ven))/2 - cm
meas tran d_mid_before avg mid_d from=4n to=12n
meas tran e_mid_before avg mid_e from=4n to=12n
meas tran d_mid_after avg mid_d from=34n to=42n
meas tran e_mid_after avg mid_e from=34n to=42n
let worst = abs(d_mid_before)
if abs(e_mid_before) > worst
  let worst = abs(e_mid_before)
end
if abs(d_mid_after) > worst
  let worst = abs(d_mid_after)
end
if abs(e_mid_after) > worst
  let worst = abs(e_mid_after)
end
let cmdiff = worst*1000
let dmv1 = d_mid_before*1000
let emv1 = e_mid_before*1000
let dmv2 = d_mid_after*1000
let emv2 = e_mid_after*1000
echo "midpoint less CTLE common mode, D then E, before and after the step (mV): $&dmv1 $&emv1 $&dmv2 $&emv2"
echo "cm_difference_mv = $&cmdiff"

* time constant of E's step, from its 63% point
let ediff = v(vep) - v(ven)
meas tran e_start avg ediff from=8n to=12n
meas tran e_end avg ediff from=38n to=42n
let e63 = e_start + 0.632*(e_end - e_start)
let e86 = e_start + 0.865*(e_end - e_start)
meas tran e_t63 when ediff=e63 fall=1 td=12n
meas tran e_t86 when ediff=e86 fall=1 td=12n
let tau = (e_t63 - 12.01e-9)*1e9
let tau2 = (e_t86 - 12.01e-9)*1e9/2
let emv1 = e_start*1000
let emv2 = e_end*1000
echo "E before and after the step (mV): $&emv1 $&emv2, time constant from the 86% point (ns): $&tau2"
echo "e_tau_ns = $&tau"

* DAC power over the run before the step
meas tran dac_current avg i(vdac) from=4n to=12n
let power = -dac_current*vsup*1e6
echo "dac_power_uw = $&power"
.endc
.end
