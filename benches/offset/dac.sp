* Threshold DAC at its operating point

* supply, reference current and the DAC's bias
Vsupply vdd 0 {vdd}
Iref vdd iref 20u
Xbias iref ictle ipi vdd 0 bias
Rpi ipi 0 15k
Cw_ictle ictle 0 {0.2f*30*cfac*wire}

* undrawn CTLE on the bias line for its mirror reference
* The DAC's error amplifier tail and vmid sink mirror the CTLE's reference diode, so without it ictle
* rises towards vdd and the loop leaves the references' midpoint about 49 mV low.
Xterm inp inn vcm vdd 0 term
Xctle inp inn ctle_outp ctle_outn 0 0 0 ictle vdd 0 ctle

* CTLE outputs held at the undrawn CTLE's common mode
Voutp outp 0 {incm}
Voutn outn 0 {incm}

* DAC with its pins, which the control block steps through every code
Xdac d5 d4 d3 d2 d1 d0 e6 e5 e4 e3 e2 e1 e0 vdp vdn vep ven outp outn ictle vdd 0 thr_dac
Vd5 d5 0 0
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Ve6 e6 0 0
Ve5 e5 0 0
Ve4 e4 0 0
Ve3 e3 0 0
Ve2 e2 0 0
Ve1 e1 0 0
Ve0 e0 0 0
Cw_vdp vdp 0 {0.2f*50*cfac*wire} $ 50 um
Cw_vdn vdn 0 {0.2f*50*cfac*wire} $ 50 um
Cw_vep vep 0 {0.2f*50*cfac*wire} $ 50 um
Cw_ven ven 0 {0.2f*50*cfac*wire} $ 50 um

* Every code's operating point failed the direct Newton and ended in gmin stepping, so skip the direct attempt and
* step gmin by 6 rather than 10. At tt the 128 codes took 7,597 iterations instead of 33,593.
.option noopiter gminfactor=6
