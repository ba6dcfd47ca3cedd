Threshold DAC against the CTLE's output common mode

* supplies, the DAC and the slicers on their own sources for the power figure
* The slicers' supply ramps from 0 V as the lane's clocked supply does, because their latches have no DC state.
Vdd vdd 0 {vdd}
Vdac vdac 0 {vdd}
Vdds vdds 0 pwl(0 0 100p {vdd})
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

* E steps from +40 to -40 at 0.5 ns, 20 ps edges
Ve6 e6x 0 dc 0 pwl(0 0 0.5n 0 0.52n {vdd})
Ve5 e5x 0 dc 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
Ve4 e4x 0 dc 0 pwl(0 0 0.5n 0 0.52n {vdd})
Ve3 e3x 0 dc 0 pwl(0 {vdd} 0.5n {vdd} 0.52n {vdd})
Ve2 e2x 0 dc 0 pwl(0 0 0.5n 0)
Ve1 e1x 0 dc 0 pwl(0 0 0.5n 0)
Ve0 e0x 0 dc 0 pwl(0 0 0.5n 0)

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

* 8 GHz clocks, 15 ps edges, through 25 ohm, starting once the slicers' supply is up
* Write the clocks as behavioural trapezoids. A pulse source puts a breakpoint on each of
* its corners, and the cut steps after them cost a quarter of the transient's iterations.
Bck0 ck0x 0 v={vdd}*(time >= 175p ? max(0, min(1, min(time - 175p - 125p*floor((time - 175p)/125p),
+ 77.5p - (time - 175p - 125p*floor((time - 175p)/125p)))/15p)) : 0)
Bck1 ck1x 0 v={vdd}*(time >= 237.5p ? max(0, min(1, min(time - 237.5p - 125p*floor((time - 237.5p)/125p),
+ 77.5p - (time - 237.5p - 125p*floor((time - 237.5p)/125p)))/15p)) : 0)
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

* The slicers' latches defeat the plain Newton start of every operating point, and the
* failed attempt costs half of each one at ss_cold. Start with gmin stepping instead.
.option noopiter

.control
set num_threads=1

* set D and E at the operating point, D at 0 and E at +63, then 63 and -64, then 20 and -40
compose dcode values 0 63 20
compose ecode values 63 64 88
let ddiff = vector(3)
let ediff = vector(3)
let dmid = vector(3)
let emid = vector(3)
let index = 0
while index < 3
  let value = dcode[index]
  let k = 0
  foreach bit d0 d1 d2 d3 d4 d5
    let level = vsup*(floor(value/2^k) - 2*floor(value/2^(k+1)))
    alter v$bit dc = $&level
    let k = k + 1
  end
  let value = ecode[index]
  let k = 0
  foreach bit e0 e1 e2 e3 e4 e5 e6
    let level = vsup*(floor(value/2^k) - 2*floor(value/2^(k+1)))
    alter v$bit dc = $&level
    let k = k + 1
  end
  op
  let cm = (v(outp) + v(outn))/2
  let ddiff[index] = v(vdp) - v(vdn)
  let ediff[index] = v(vep) - v(ven)
  let dmid[index] = (v(vdp) + v(vdn))/2 - cm
  let emid[index] = (v(vep) + v(ven))/2 - cm
  destroy all
  let index = index + 1
end

* steps over the whole range of each code
let dstep = (ddiff[1] - ddiff[0])/63*1000
let estep = (ediff[0] - ediff[1])/127*1000
echo "d_step_mv = $&dstep"
echo "e_step_mv = $&estep"
let e_end = ediff[2]
let dmv2 = dmid[2]*1000
let emv2 = emid[2]*1000
set e_end = "$&e_end"
set dmv2 = "$&dmv2"
set emv2 = "$&emv2"

* run the clocked slicers from the operating point at D 20 and E +40, E steps at 0.5 ns
* A 10 ps step cap stops the run at tt (timestep too small at iref), and 6 ps at ff
* without the clocks' breakpoints. With the trim pair on the slicers' tails and a weak sink in the DAC's loop
* the ff deck also stops at 5 ps, so keep 3 ps.
let tstop = 8e-9
tran 1p 8n 0 3p

* check that the run finished
let tend = time[length(time)-1]
if tend < 8e-9*0.999
  echo "error: transient stopped at $&tend"
  quit
end

* midpoints against the CTLE, from the operating points at E +40 and -40
let cm = (v(outp) + v(outn))/2
let mid_d = (v(vdp) + v(vdn))/2 - cm
let mid_e = (v(vep) + v(ven))/2 - cm
let dmv1 = mid_d[0]*1000
let emv1 = mid_e[0]*1000
let worst = abs(dmv1)
if abs(emv1) > worst
  let worst = abs(emv1)
end
if abs($dmv2) > worst
  let worst = abs($dmv2)
end
if abs($emv2) > worst
  let worst = abs($emv2)
end
echo "midpoint less CTLE common mode, D then E, at E +40 and -40 (mV): $&dmv1 $&emv1 $dmv2 $emv2"
echo "cm_difference_mv = $&worst"

* same midpoints with the slicers clocked, as a check
meas tran d_mid_end avg mid_d from=7n to=8n
meas tran e_mid_end avg mid_e from=7n to=8n
let dmv = d_mid_end*1000
let emv = e_mid_end*1000
echo "midpoint less CTLE common mode, D then E, clocked, 7 to 8 ns (mV): $&dmv $&emv"

* time constant of E's step, between the operating points at +40 and -40
let ediff = v(vep) - v(ven)
let e_start = ediff[0]
* The 63% point alone: a 86% point lies past the 8 ns window for a time constant over 3.75 ns (ss at wire = 2)
let e63 = e_start + 0.632*($e_end - e_start)
meas tran e_t63 when ediff=e63 fall=1 td=0.5n
let tau = (e_t63 - 0.51e-9)*1e9
echo "E at +40 and -40 (V): $&e_start $e_end"
echo "e_tau_ns = $&tau"

* DAC power at the operating point, D 20 and E +40
let power = -i(vdac)[0]*vsup*1e6
echo "dac_power_uw = $&power"
.endc
.end
