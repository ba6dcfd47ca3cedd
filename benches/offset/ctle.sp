* CTLE copies at their operating point

* supply and the cal pin, which the control block raises for the second operating point
Vsupply vdd 0 {vdd}
Vcal cal 0 0

* Go straight to gmin stepping, as the DAC deck does. This moved no offset by more than a nanovolt.
.option noopiter gminfactor=6
