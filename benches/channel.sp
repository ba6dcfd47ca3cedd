* Channel bench: loss, crosstalk and pulse response
*
* Run it from the folder that is to receive its output files, for example:
*   cd runs/tmp/chan && ngspice -b ../../../benches/channel.sp
* It prints the figures and writes channel_ac.txt and channel_pulse.txt, which
* the pulse check reads from the same folder:
*   ../../../build/bin/pulse_check --ac channel_ac.txt --pulse channel_pulse.txt

.include ../channel/channel.sp
.include ../channel/far_end.sp

* Bench A: victim pulse and AC, neighbours quiet
* A one-UI pulse of +600 mV open circuit, 20 ps edges (25 ps from 0 to 100%)
Vap sap 0 DC 0.35 AC 0.5 PWL(0 0.35 100p 0.35 125p 0.65 162.5p 0.65 187.5p 0.35)
Van san 0 DC 0.35 AC 0.5 180 PWL(0 0.35 100p 0.35 125p 0.05 162.5p 0.05 187.5p 0.35)
Vacm sacm 0 DC 0.35
XFav sap san tavp tavn far_end
XFa1 sacm sacm ta1p ta1n far_end
XFa2 sacm sacm ta2p ta2n far_end
XCa ta1p ta1n tavp tavn ta2p ta2n ra1p ra1n ravp ravn ra2p ra2n channel
Ra1p ra1p 0 50
Ra1n ra1n 0 50
Ravp ravp 0 50
Ravn ravn 0 50
Ra2p ra2p 0 50
Ra2n ra2n 0 50

* Bench B: both neighbours step their full swing together, victim quiet
Vbp sbp 0 DC 0.05 PWL(0 0.05 100p 0.05 125p 0.65)
Vbn sbn 0 DC 0.65 PWL(0 0.65 100p 0.65 125p 0.05)
Vbcm sbcm 0 DC 0.35
XFb1 sbp sbn tb1p tb1n far_end
XFbv sbcm sbcm tbvp tbvn far_end
XFb2 sbp sbn tb2p tb2n far_end
XCb tb1p tb1n tbvp tbvn tb2p tb2n rb1p rb1n rbvp rbvn rb2p rb2n channel
Rb1p rb1p 0 50
Rb1n rb1n 0 50
Rbvp rbvp 0 50
Rbvn rbvn 0 50
Rb2p rb2p 0 50
Rb2n rb2n 0 50

.control
set wr_singlescale
set wr_vecnames
set num_threads=1

* Measure the loss. The source gives 1 V open circuit, so SDD21 is twice the
* load voltage.
ac lin 2000 20meg 40g
let h = v(ravp) - v(ravn)
let sdd21 = db(2*h)
meas ac sdd8 find sdd21 at=8g
meas ac sdd4 find sdd21 at=4g
meas ac sdd1 find sdd21 at=1g
echo "sdd21_8g_db = $&sdd8"
echo "sdd21_4g_db = $&sdd4"
echo "sdd21_1g_db = $&sdd1"
wrdata channel_ac.txt h

* Run the pulse and crosstalk transient
tran 0.25p 2.5n 0 0.5p

* Check that the run finished
let tstop = 2.5n
let tend = time[length(time) - 1]
if tend < tstop*0.999
  echo "error: transient stopped at $&tend"
  quit 1
end

* Measure pulse, delay and crosstalk
let vsrc = v(sap) - v(san)
let vpulse = v(ravp) - v(ravn)
let vfext = v(rbvp) - v(rbvn)
let vstep = v(rb1p) - v(rb1n)
meas tran pmax max vpulse
let half = 0.5*pmax
meas tran tpeak max_at vpulse
meas tran trise when vpulse=$&half rise=1
meas tran fmax max vfext
meas tran fmin min vfext
meas tran sfinal find vstep at=2.5n
let fpeak = abs(fmax)
if abs(fmin) > fpeak
  let fpeak = abs(fmin)
end
let fext_pct = 100*fpeak/0.6
let pulse_mv = 1000*pmax
let delay_ps = 1e12*(tpeak - 143.75p)
let rise_ps = 1e12*(trise - 112.5p)
let step_mv = 1000*sfinal
echo "fext_peak_pct = $&fext_pct"
echo "pulse_peak_mv = $&pulse_mv"
echo "pulse_delay_ps = $&delay_ps"
echo "edge_delay_ps = $&rise_ps"
echo "neighbour_step_mv = $&step_mv"

* Write the pulse for pulse_check
wrdata channel_pulse.txt vsrc vpulse vfext
quit 0
.endc
.end
