* Slicer searches

* The supply is on from the operating point. A supply ramped from 0 V leaves the trim's idle capacitor lines,
* which a 1 Mohm pull-up lifts, near 0 V for nanoseconds, and the trim then moved the trip point by 25 mV at
* code 31 instead of 37 to 39 mV. Each slicer takes the shared clock through its own 25 ohm and 30 um of wire.
Vsupply vdd 0 {vdd}

* KLU finds the operating point of a dozen drawn slicers at ff where the default solver stops on a too-small
* step; on the same deck at tt both give the trip points within 5 uV.
.option klu

* At ss_cold the operating point of drawn slicers finds some nodes held only by devices that are off and stops
* on a singular matrix. A 1e12 ohm shunt on every node gives each a DC path; at tt it moves no trip point.
.option rshunt=1e12

* The direct Newton of the operating point failed on every deck, so go straight to gmin stepping, in steps of 6
* rather than 10. On a trims deck at tt this took 73 iterations instead of 127 and left every trip point unchanged.
.option noopiter gminfactor=6
