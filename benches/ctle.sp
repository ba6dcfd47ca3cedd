CTLE peaking at code 3

* supplies and reference current, the CTLE on its own supply
Vdd vdd 0 {vdd}
Vddctle vddctle 0 {vdd}
Vdds vdds 0 {vdd}
Iref vdd iref 20u
Xbias iref ictle ipi vdd 0 bias
Rpi ipi 0 15k

* termination and CTLE, code 3, cal low
Xterm inp inn vcm vdd 0 term
Xctle inp inn outp outn pk1 pk0 cal ictle vddctle 0 ctle
Vpk1 pk1 0 {vdd}
Vpk0 pk0 0 {vdd}
Vcal cal 0 0

* differential drive, 50 ohm per side, AC coupled
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
Rsp sp cp 50
Rsn sn cn 50
Ccp cp inp 100n
Ccn cn inn 100n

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

.csparam vsup={vdd}

* The DAC and the latches defeat the plain Newton start, so go straight to gmin stepping.
.option noopiter

.control
set num_threads=1

* Run the AC with the clocks high, then low. A clocked load has no single operating point, so each
* figure is the worse of the two states: the lower peaking and DC gain, the higher gain at 8 GHz and
* the higher peak frequency. With the clocks high the operating point finds each latch balanced, with
* a and b pulled to the tail as after a decision, so the input pairs sit in triode as in the latched
* state and load the CTLE as much as they ever do.
* clocks high
alter vck0 dc = $&vsup
alter vck1 dc = $&vsup
op
let out_cm = (v(outp) + v(outn)) / 2
let ctle_mw = -i(vddctle) * v(vddctle) * 1000
let pulled = (v(xhi0.a) + v(xhi0.b) + v(xlo1.a) + v(xlo1.b)) / 4
set cm_1 = "$&out_cm"
set mw_1 = "$&ctle_mw"
set pulled_1 = "$&pulled"
ac dec 100 1meg 20g
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac dc_gain find gain at=1e6
meas ac gain_4g find gain at=4e9
meas ac gain_8g find gain at=8e9
let slope = deriv(gain)
meas ac f_peak when slope=0 fall=last from=1e8 to=20e9
let peaking = gain_4g - dc_gain
let rise_8g = gain_8g - dc_gain
let peak_ghz = f_peak / 1e9
set dc_1 = "$&dc_gain"
set g4_1 = "$&gain_4g"
set pk_1 = "$&peaking"
set g8_1 = "$&rise_8g"
set fp_1 = "$&peak_ghz"
destroy all

* clocks low
alter vck0 dc = 0
alter vck1 dc = 0
op
let out_cm = (v(outp) + v(outn)) / 2
let ctle_mw = -i(vddctle) * v(vddctle) * 1000
let pulled = (v(xhi0.a) + v(xhi0.b) + v(xlo1.a) + v(xlo1.b)) / 4
set cm_0 = "$&out_cm"
set mw_0 = "$&ctle_mw"
set pulled_0 = "$&pulled"
ac dec 100 1meg 20g
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac dc_gain find gain at=1e6
meas ac gain_4g find gain at=4e9
meas ac gain_8g find gain at=8e9
let slope = deriv(gain)
meas ac f_peak when slope=0 fall=last from=1e8 to=20e9
let peaking = gain_4g - dc_gain
let rise_8g = gain_8g - dc_gain
let peak_ghz = f_peak / 1e9
set dc_0 = "$&dc_gain"
set g4_0 = "$&gain_4g"
set pk_0 = "$&peaking"
set g8_0 = "$&rise_8g"
set fp_0 = "$&peak_ghz"
destroy all

* check that the high clocks pulled a and b down, on average, and report each state
if $pulled_1 > 0.1
  echo "error: with the clocks high a and b stayed at $pulled_1 V"
  quit
end
echo "clocks low: dc $dc_0 dB, peaking $pk_0 dB, 8 GHz $g8_0 dB over DC, peak $fp_0 GHz"
echo "clocks high: dc $dc_1 dB, peaking $pk_1 dB, 8 GHz $g8_1 dB over DC, peak $fp_1 GHz"
echo "peaking_low_db = $pk_0"
echo "peaking_high_db = $pk_1"
echo "gain_8g_low_db = $g8_0"
echo "gain_8g_high_db = $g8_1"

* worse of the two states
let pk = $pk_0
let dc = $dc_0
let g4 = $g4_0
let g8 = $g8_0
let fp = $fp_0
if $pk_1 < $pk_0
  let pk = $pk_1
end
if $dc_1 < $dc_0
  let dc = $dc_1
end
if $g4_1 < $g4_0
  let g4 = $g4_1
end
if $g8_1 > $g8_0
  let g8 = $g8_1
end
if $fp_1 > $fp_0
  let fp = $fp_1
end
echo "out_cm_v = $cm_0"
echo "power_mw = $mw_0"
echo "dc_gain_db = $&dc"
echo "gain_4g_db = $&g4"
echo "peaking_db = $&pk"
echo "gain_8g_db = $&g8"
echo "peak_ghz = $&fp"
.endc
.end
