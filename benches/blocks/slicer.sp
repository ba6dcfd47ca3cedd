* Slicer clock and supply for the searches

* supply
Vsupply vdd 0 {vdd}

* 8 GHz clock, 15 ps edges, fed to each instance through its own 25 ohm and 30 um of wire
Vck ckx 0 PULSE(0 {vdd} {clock_delay} 15p 15p 47.5p 125p)
