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

* threshold DAC, eight slicers with their clocks held static, and the lane's long nets
.include $ROOT/benches/blocks/ctle_loads.sp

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
