* Front end with the channel, for the pulse responses

* supplies and reference current
* The slicers' supply ramps from 0 V as the lane's clocked supply does, because their latches have no DC state.
Vsupply vdd 0 {vdd}
Vslicer vdds 0 pwl(0 0 100p {vdd})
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
Cw_outp outp 0 {0.2f*40*cfac*wire} $ 40 um CTLE to the slicers
Cw_outn outn 0 {0.2f*40*cfac*wire} $ 40 um CTLE to the slicers
Ripi_load ipi 0 10k

* threshold DAC's common-mode sense on the CTLE outputs
Rcsp outp cs {1Meg*rfac}
Rcsn outn cs {1Meg*rfac}
Ccs cs 0 {20f*cfac + 0.2f*30*cfac*wire}

* threshold references, D 80 mV and E 160 mV about vref_cm, through the DAC's 25 kohm outputs and
* decoupling
* The control block sets vref_cm to the CTLE's output common mode from an operating point, as the
* DAC's common-mode loop does in the lane.
Vref_cm rcm 0 0.5
Vdp_src sdp rcm 40m
Vdn_src rcm sdn 40m
Vep_src sep rcm 80m
Ven_src rcm sen 80m
Rdp sdp vdp {25k*rfac}
Rdn sdn vdn {25k*rfac}
Rep sep vep {25k*rfac}
Ren sen ven {25k*rfac}
Cdp vdp 0 {200f*cfac + 0.2f*50*cfac*wire}
Cdn vdn 0 {200f*cfac + 0.2f*50*cfac*wire}
Cep vep 0 {100f*cfac + 0.2f*50*cfac*wire}
Cen ven 0 {100f*cfac + 0.2f*50*cfac*wire}

* 8 GHz clocks, 15 ps edges, through 25 ohm, from 175 ps once the slicers' supply is up
* Behavioural trapezoids put no breakpoints on their corners, unlike pulse sources.
Bck0 ck0x 0 v={vdd}*(time >= 175p ? max(0, min(1, min(time - 175p - 125p*floor((time - 175p)/125p),
+ 77.5p - (time - 175p - 125p*floor((time - 175p)/125p)))/15p)) : 0)
Bck1 ck1x 0 v={vdd}*(time >= 237.5p ? max(0, min(1, min(time - 237.5p - 125p*floor((time - 237.5p)/125p),
+ 77.5p - (time - 237.5p - 125p*floor((time - 237.5p)/125p)))/15p)) : 0)
Rck0 ck0x ck0 25
Rck1 ck1x ck180 25
Cw_ck0 ck0 0 {0.2f*30*cfac*wire}
Cw_ck180 ck180 0 {0.2f*30*cfac*wire}

* eight slicers, trims at zero: hi, lo, err and zero on each phase
* The zero slicers are not in the lane yet. Their reference gates are tied together on vdp.
Xhi0 ck0 outp outn vdp vdn 0 0 0 0 0 0 qhi0 qhib0 vdds 0 slicer
Xlo0 ck0 outp outn vdn vdp 0 0 0 0 0 0 qlo0 qlob0 vdds 0 slicer
Xerr0 ck0 outp outn vep ven 0 0 0 0 0 0 qerr0 qerrb0 vdds 0 slicer
Xzero0 ck0 outp outn vdp vdp 0 0 0 0 0 0 qzero0 qzerob0 vdds 0 slicer
Xhi1 ck180 outp outn vdp vdn 0 0 0 0 0 0 qhi1 qhib1 vdds 0 slicer
Xlo1 ck180 outp outn vdn vdp 0 0 0 0 0 0 qlo1 qlob1 vdds 0 slicer
Xerr1 ck180 outp outn vep ven 0 0 0 0 0 0 qerr1 qerrb1 vdds 0 slicer
Xzero1 ck180 outp outn vdp vdp 0 0 0 0 0 0 qzero1 qzerob1 vdds 0 slicer

* slicer outputs, decoder and demultiplexer inputs as one capacitor each
Cq_hi0 qhi0 0 {2.5f + 0.2f*5*cfac*wire}
Cq_lo0 qlo0 0 {2.5f + 0.2f*5*cfac*wire}
Cq_err0 qerr0 0 {2.5f + 0.2f*5*cfac*wire}
Cq_zero0 qzero0 0 {2.5f + 0.2f*5*cfac*wire}
Cq_hi1 qhi1 0 {2.5f + 0.2f*5*cfac*wire}
Cq_lo1 qlo1 0 {2.5f + 0.2f*5*cfac*wire}
Cq_err1 qerr1 0 {2.5f + 0.2f*5*cfac*wire}
Cq_zero1 qzero1 0 {2.5f + 0.2f*5*cfac*wire}
Cw_qbhi0 qhib0 0 {0.15f*cfac*wire}
Cw_qblo0 qlob0 0 {0.15f*cfac*wire}
Cw_qberr0 qerrb0 0 {0.15f*cfac*wire}
Cw_qbzero0 qzerob0 0 {0.15f*cfac*wire}
Cw_qbhi1 qhib1 0 {0.15f*cfac*wire}
Cw_qblo1 qlob1 0 {0.15f*cfac*wire}
Cw_qberr1 qerrb1 0 {0.15f*cfac*wire}
Cw_qbzero1 qzerob1 0 {0.15f*cfac*wire}

* codes
Vpk1 pk1 0 {pk1*vdd}
Vpk0 pk0 0 {pk0*vdd}
Vcal cal 0 0
