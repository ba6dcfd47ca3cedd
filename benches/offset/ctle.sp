* CTLE copies at their operating point

* supply and the cal pin, which the control block raises for the second operating point
Vsupply vdd 0 {vdd}
Vcal cal 0 0
