* Threshold DAC with its reference loads

* supply, reference current and the DAC's bias
Vsupply vdd 0 {vdd}
Iref vdd iref 20u
Xbias iref ictle ipi vdd 0 bias
Rpi ipi 0 15k
Cw_ictle ictle 0 {0.2f*30*cfac*wire}

* CTLE on the bias line for its mirror reference, inputs at the termination's common mode
* The DAC's error amplifier tail and vmid sink mirror the CTLE's reference diode. Without it ictle
* rises towards vdd and the loop cannot hold the midpoint, so the CTLE stays in the deck. Its outputs
* are left to themselves because the DAC senses the common mode that the slicer searches drive.
Xterm inp inn vcm vdd 0 term
Xctle inp inn ctle_outp ctle_outn 0 0 0 ictle vdd 0 ctle

* CTLE outputs held at their common mode, which the DAC's midpoint follows
Voutp outp 0 {incm}
Voutn outn 0 {incm}

* DAC, code pins driven by the control block
Xdac d5 d4 d3 d2 d1 d0 e6 e5 e4 e3 e2 e1 e0 vdp vdn vep ven outp outn ictle vdd 0 thr_dac
Cw_vdp vdp 0 {0.2f*50*cfac*wire}
Cw_vdn vdn 0 {0.2f*50*cfac*wire}
Cw_vep vep 0 {0.2f*50*cfac*wire}
Cw_ven ven 0 {0.2f*50*cfac*wire}
