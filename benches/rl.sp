Differential return loss at the pads

* supplies and reference current
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}
Iref vdd iref 20u
Xbias iref ictle ipi vdd 0 bias
Rpi ipi 0 15k

* pads, termination and CTLE at code 3
Xpadp padp inp vdd 0 pad_esd
Xpadn padn inn vdd 0 pad_esd
Xterm inp inn vcm vdd 0 term
Xctle inp inn outp outn pk1 pk0 cal ictle vdd 0 ctle
Vpk1 pk1 0 {vdd}
Vpk0 pk0 0 {vdd}
Vcal cal 0 0

* 10 um route from the pads to the CTLE
Cwip inp 0 {0.2f*10*cfac*wire}
Cwin inn 0 {0.2f*10*cfac*wire}

* threshold DAC at D 20 and E +40, with its common-mode sense on the CTLE outputs
Xdac d5 d4 d3 d2 d1 d0 e6 e5 e4 e3 e2 e1 e0 vdp vdn vep ven outp outn ictle vdd 0 thr_dac
Vd5 d5 0 0
Vd4 d4 0 {vdd}
Vd3 d3 0 0
Vd2 d2 0 {vdd}
Vd1 d1 0 0
Vd0 d0 0 0
Ve6 e6 0 0
Ve5 e5 0 {vdd}
Ve4 e4 0 0
Ve3 e3 0 {vdd}
Ve2 e2 0 0
Ve1 e1 0 0
Ve0 e0 0 0

* clocks held static, one state for each AC run
Vck0 ck0x 0 0
Vck1 ck1x 0 0
Rck0 ck0x ck0 25
Rck1 ck1x ck180 25

* eight slicers, trims at zero: hi, lo, err and zero on each phase
* The zero slicers are not in the lane yet. Their reference gates are tied together on vdp.
Xhi0 ck0 outp outn vdp vdn 0 0 0 0 0 0 qhi0 qhib0 vdds 0 slicer
Xlo0 ck0 outp outn vdn vdp 0 0 0 0 0 0 qlo0 qlob0 vdds 0 slicer
Xerr0 ck0 outp outn vep ven 0 0 0 0 0 0 qerr0 qerrb0 vdds 0 slicer
Xzero0 ck0 outp outn vdp vdp 0 0 0 0 0 0 qzero0 qzerob0 vdds 0 slicer
Xhi1 ck180 outp outn vdp vdn 0 0 0 0 0 0 qhi1 qhib1 vdds 0 slicer
Xlo1 ck180 outp outn vdn vdp 0 0 0 0 0 0 qlo1 qlob1 vdds 0 slicer
Xerr1 ck180 outp outn vep ven 0 0 0 0 0 0 qerr1 qerrb1 vdds 0 slicer
Xzero1 ck180 outp outn vdp vdp 0 0 0 0 0 0 qzero1 qzerob1 vdds 0 slicer

* slicer outputs, decoder and demultiplexer inputs as one capacitor each
Cq_hi0 qhi0 0 {2.5f + 0.2f*5*cfac*wire}
Cq_lo0 qlo0 0 {2.5f + 0.2f*5*cfac*wire}
Cq_err0 qerr0 0 {2.5f + 0.2f*5*cfac*wire}
Cq_zero0 qzero0 0 {2.5f + 0.2f*5*cfac*wire}
Cq_hi1 qhi1 0 {2.5f + 0.2f*5*cfac*wire}
Cq_lo1 qlo1 0 {2.5f + 0.2f*5*cfac*wire}
Cq_err1 qerr1 0 {2.5f + 0.2f*5*cfac*wire}
Cq_zero1 qzero1 0 {2.5f + 0.2f*5*cfac*wire}

* long nets of the lane
Cw_outp outp 0 {0.2f*40*cfac*wire} $ 40 um CTLE to the slicers
Cw_outn outn 0 {0.2f*40*cfac*wire} $ 40 um CTLE to the slicers
Cw_vdp vdp 0 {0.2f*50*cfac*wire} $ 50 um DAC to the slicers
Cw_vdn vdn 0 {0.2f*50*cfac*wire} $ 50 um DAC to the slicers
Cw_vep vep 0 {0.2f*50*cfac*wire} $ 50 um DAC to two slicers
Cw_ven ven 0 {0.2f*50*cfac*wire} $ 50 um DAC to two slicers
Cw_ck0 ck0 0 {0.2f*30*cfac*wire} $ 30 um clock spine
Cw_ck180 ck180 0 {0.2f*30*cfac*wire} $ 30 um clock spine
Cw_ictle ictle 0 {0.2f*30*cfac*wire} $ 30 um bias to CTLE

* 100 ohm differential port, AC coupled like the channel
Vsp sp 0 dc 0 ac 1
Vsn sn 0 dc 0 ac 1 180
Rsp sp portp 50
Rsn sn portn 50
Ccp portp padp 100n
Ccn portn padn 100n

.csparam vsup={vdd}

* The DAC and the latches defeat the plain Newton start, so go straight to gmin stepping.
.option noopiter

.control
set num_threads=1

* Run the AC with the slicers' clocks high, then low, and keep the worse return loss. The incident
* wave is 1 V differential, so the reflection is what remains.
alter vck0 dc = $&vsup
alter vck1 dc = $&vsup
ac dec 50 10meg 8g
let return_loss = -db((v(portp) - v(portn)) - 1)
meas ac min_rl min return_loss
let rl_8g = return_loss[length(return_loss) - 1]
set rl_1 = "$&min_rl"
set rl8_1 = "$&rl_8g"
destroy all

alter vck0 dc = 0
alter vck1 dc = 0
ac dec 50 10meg 8g
let return_loss = -db((v(portp) - v(portn)) - 1)
meas ac min_rl min return_loss
let rl_8g = return_loss[length(return_loss) - 1]
set rl_0 = "$&min_rl"
set rl8_0 = "$&rl_8g"
destroy all

echo "clocks high: least $rl_1 dB, $rl8_1 dB at 8 GHz; clocks low: least $rl_0 dB, $rl8_0 dB at 8 GHz"
let worst = $rl_0
let worst_8g = $rl8_0
if $rl_1 < $rl_0
  let worst = $rl_1
end
if $rl8_1 < $rl8_0
  let worst_8g = $rl8_1
end
echo "min_db = $&worst"
echo "rl_8g_db = $&worst_8g"
.endc
.end
