CTLE peaking at code 3

* supplies and reference current, the CTLE on its own supply
Vdd vdd 0 {vdd}
Vddctle vddctle 0 {vdd}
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

* slicer load estimate, six inputs at 1 fF until the slicer exists
Cslp outp 0 6f
Csln outn 0 6f

* 40 um route to the slicers
Cwp outp 0 {0.2f*40*cfac*wire}
Cwn outn 0 {0.2f*40*cfac*wire}

.control
op
let out_cm = (v(outp) + v(outn)) / 2
let ctle_mw = -i(vddctle) * v(vddctle) * 1000
echo "out_cm_v = $&out_cm"
echo "power_mw = $&ctle_mw"

ac dec 40 1meg 20g
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac dc_gain find gain at=1e6
meas ac gain_4g find gain at=4e9
let peaking = gain_4g - dc_gain
echo "dc_gain_db = $&dc_gain"
echo "gain_4g_db = $&gain_4g"
echo "peaking_db = $&peaking"
.endc
.end
