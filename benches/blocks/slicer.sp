* Slicer clock and supply for the searches

* supply
Vsupply vdd 0 {vdd}

* 8 GHz clock, 15 ps edges, fed to each instance through its own 25 ohm and 30 um of wire
Vck ckx 0 PULSE(0 {vdd} {clock_delay} 15p 15p 47.5p 125p)

* One slicer under search, its references through the DAC's own 30 kohm output resistance with its
* share of the decoupling, and the light load of a slicer whose q only the search reads
.subckt slicer_light ckx ck inp inn q t5 t4 t3 t2 t1 t0 vdd vss refp=0.5 refn=0.5
Rck ckx ck 25
Cck ck vss {0.2f*30*cfac*wire}
Vrp srp vss {refp}
Vrn srn vss {refn}
Rrp srp rp 30k
Rrn srn rn 30k
Crp rp vss {50f*cfac}
Crn rn vss {50f*cfac}
Cin_p inp vss {0.2f*40*cfac*wire/6}
Cin_n inn vss {0.2f*40*cfac*wire/6}
Xslicer ck inp inn rp rn t5 t4 t3 t2 t1 t0 q qb vdd vss slicer
Cq q vss {1f + 1.5f + 0.2f*20*cfac*wire}
.ends

* The same with the decoder and the demultiplexer's input as in the lane, for the timing searches
.subckt slicer_real ckx ck inp inn q t5 t4 t3 t2 t1 t0 vdd vss refp=0.5 refn=0.5
Rck ckx ck 25
Cck ck vss {0.2f*30*cfac*wire}
Vrp srp vss {refp}
Vrn srn vss {refn}
Rrp srp rp 30k
Rrn srn rn 30k
Crp rp vss {50f*cfac}
Crn rn vss {50f*cfac}
Cin_p inp vss {0.2f*40*cfac*wire/6}
Cin_n inn vss {0.2f*40*cfac*wire/6}
Xslicer ck inp inn rp rn t5 t4 t3 t2 t1 t0 q qb vdd vss slicer
Xdec q vss bit vdd vss xor_dec
Cdmx q vss 1f
Cw_q q vss {0.2f*20*cfac*wire}
Cw_bit bit vss {0.2f*20*cfac*wire}
.ends
