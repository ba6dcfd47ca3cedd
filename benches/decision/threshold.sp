* Decision bench, six slicers with their decoders
.include front.sp

* the delay decoders as pins, trims at zero
Xhie ck0 outp outn vdp vdn 0 0 0 0 0 0 qhie qbhie vddc 0 slicer
Xloe ck0 outp outn vdn vdp 0 0 0 0 0 0 qloe qbloe vddc 0 slicer
Xerre ck0 outp outn vep ven 0 0 0 0 0 0 qerre qberre vddc 0 slicer
Xhio ck180 outp outn vdp vdn 0 0 0 0 0 0 qhio qbhio vddc 0 slicer
Xloo ck180 outp outn vdn vdp 0 0 0 0 0 0 qloo qbloo vddc 0 slicer
Xerro ck180 outp outn vep ven 0 0 0 0 0 0 qerro qberro vddc 0 slicer
Cw_qhie qhie 0 {0.2f*5*cfac*wire + 1f} $ 5 um
Cw_qloe qloe 0 {0.2f*5*cfac*wire + 1f} $ 5 um
Cw_qerre qerre 0 {0.2f*5*cfac*wire + 1f} $ 5 um
Cw_qhio qhio 0 {0.2f*5*cfac*wire + 1f} $ 5 um
Cw_qloo qloo 0 {0.2f*5*cfac*wire + 1f} $ 5 um
Cw_qerro qerro 0 {0.2f*5*cfac*wire + 1f} $ 5 um
Cw_qbhie qbhie 0 {0.15f*cfac*wire}
Cw_qbloe qbloe 0 {0.15f*cfac*wire}
Cw_qberre qberre 0 {0.15f*cfac*wire}
Cw_qbhio qbhio 0 {0.15f*cfac*wire}
Cw_qbloo qbloo 0 {0.15f*cfac*wire}
Cw_qberro qberro 0 {0.15f*cfac*wire}
Xdece qhie qloe bite vddc 0 xor_dec
Xdeco qhio qloo bito vddc 0 xor_dec
Cw_bite bite 0 {0.2f*20*cfac*wire + 1f} $ 20 um
Cw_bito bito 0 {0.2f*20*cfac*wire + 1f} $ 20 um
