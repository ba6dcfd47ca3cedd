* Slicer searches

* supply; every slicer takes the shared clock through its own 25 ohm and 30 um of wire
Vsupply vdd 0 {vdd}
