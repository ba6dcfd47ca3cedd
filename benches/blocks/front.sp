* Front end with the channel, for the pulse responses

* supply and reference current
Vsupply vdd 0 {vdd}
Iref vdd iref 20u

* far ends and channel, neighbours terminated at their own far ends
Xfar_v svp svn tvp tvn far_end
Xfar_1 s1p s1n t1p t1n far_end
Xfar_2 s2p s2n t2p t2n far_end
Xchannel t1p t1n tvp tvn t2p t2n r1p r1n rxp rxn r2p r2n channel
Rn1p r1p 0 50
Rn1n r1n 0 50
Rn2p r2p 0 50
Rn2n r2n 0 50

* pads, termination, bias and CTLE as in the lane top
Xpadp rxp inp vdd 0 pad_esd
Xpadn rxn inn vdd 0 pad_esd
Xterm inp inn vcm vdd 0 term
Xbias iref ictle ipi vdd 0 bias
Xctle inp inn outp outn pk1 pk0 cal ictle vdd 0 ctle
Cw_inp inp 0 {0.2f*10*cfac*wire}
Cw_inn inn 0 {0.2f*10*cfac*wire}

* six slicer inputs and 40 um of wire on each output
Cload_p outp 0 {6*cslicer + 0.2f*40*cfac*wire}
Cload_n outn 0 {6*cslicer + 0.2f*40*cfac*wire}
Ripi_load ipi 0 10k

* codes
Vpk1 pk1 0 {pk1*vdd}
Vpk0 pk0 0 {pk0*vdd}
Vcal cal 0 0
