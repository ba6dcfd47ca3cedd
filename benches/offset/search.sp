* Slicer searches

* The supply ramps from 0 V over the first 100 ps, so that every latch starts from a defined state. Each
* slicer takes the shared clock through its own 25 ohm and 30 um of wire.
Vsupply vdd 0 PWL(0 0 100p {vdd})
