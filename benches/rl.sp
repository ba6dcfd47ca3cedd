Differential return loss at the pads

* supplies and reference current
Vdd vdd 0 {vdd}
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

* CTLE load, six slicer inputs at 1 fF each and a 40 um route
Cslp outp 0 {6f + 0.2f*40*cfac*wire}
Csln outn 0 {6f + 0.2f*40*cfac*wire}

* 100 ohm differential port, AC coupled like the channel
Vsp sp 0 dc 0 ac 1
Vsn sn 0 dc 0 ac 1 180
Rsp sp portp 50
Rsn sn portn 50
Ccp portp padp 100n
Ccn portn padn 100n

.control
ac dec 50 10meg 8g

* incident wave is 1 V differential, so the reflection is what remains
let reflection = (v(portp) - v(portn)) - 1
let return_loss = -db(reflection)
meas ac min_rl min return_loss
let rl_8g = return_loss[length(return_loss) - 1]
echo "min_db = $&min_rl"
echo "rl_8g_db = $&rl_8g"
.endc
.end
