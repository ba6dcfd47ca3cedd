* Termination, 50 ohm per side
.subckt term inp inn vcm vdd vss

* termination
Rtp inp vcm {50*rfac}
Rtn inn vcm {50*rfac}

* common mode divider
* vcm sits at 0.75 vdd (0.50 V at ss_cold) so that the CTLE tails keep about 0.15 V across them.
Rtop vdd vcm {5k*rfac} $ 35 uA through the divider
Rbot vcm vss {15k*rfac}
Cdec vcm vss {2p*cfac} $ holds vcm against the common mode of the data, corner near 20 MHz
.ends term
