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

* threshold DAC, eight slicers with their clocks held static, and the lane's long nets
.include $ROOT/benches/blocks/ctle_loads.sp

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
