* Lane front end alone, for choosing the codes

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

* PI bias output, loaded
Ripi_load ipi 0 10k

* codes
Vpk1 pk1 0 {pk1*vdd}
Vpk0 pk0 0 {pk0*vdd}
Vcal cal 0 0
