* Lane clock path alone, for the interpolator curve

* bias on vdd, interpolator, converter and clock buffer on vddc, as in the lane top
Xbias iref ictle ipi vdd 0 bias
Ripi_ctle ictle 0 10k
Xpi ip in qp qn c5 c4 c3 c2 c1 c0 ipi pip pin vddc 0 pi
Xcml pip pin cko ckob vddc 0 cml2cmos
Xckbuf cko ckob ck0 ck180 vddc 0 clkbuf
Cw_pip pip 0 {0.2f*10*cfac*wire}
Cw_pin pin 0 {0.2f*10*cfac*wire}
Cw_ck0 ck0 0 {0.2f*30*cfac*wire}
Cw_ck180 ck180 0 {0.2f*30*cfac*wire}

* real clock loads, three slicers on each phase and the first divider
Vsig_p sp 0 0.51
Vsig_n sn 0 0.49
Vref_cm scm 0 0.5
Xs0 ck0 sp sn scm scm 0 0 0 0 0 0 q0 qb0 vddc 0 slicer
Xs1 ck0 sp sn scm scm 0 0 0 0 0 0 q1 qb1 vddc 0 slicer
Xs2 ck0 sp sn scm scm 0 0 0 0 0 0 q2 qb2 vddc 0 slicer
Xs3 ck180 sp sn scm scm 0 0 0 0 0 0 q3 qb3 vddc 0 slicer
Xs4 ck180 sp sn scm scm 0 0 0 0 0 0 q4 qb4 vddc 0 slicer
Xs5 ck180 sp sn scm scm 0 0 0 0 0 0 q5 qb5 vddc 0 slicer
Xdiv4 ck0 ck180 i4 i4b q4 q4b vddc 0 div2
