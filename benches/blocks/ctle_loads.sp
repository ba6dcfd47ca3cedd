* CTLE loads for the AC benches: the threshold DAC, eight slicers at static clocks and the lane's long nets

Xdac d5 d4 d3 d2 d1 d0 e6 e5 e4 e3 e2 e1 e0 vdp vdn vep ven outp outn ictle vdd 0 thr_dac
Vd5 d5 0 0
Vd4 d4 0 {vdd}
Vd3 d3 0 0
Vd2 d2 0 {vdd}
Vd1 d1 0 0
Vd0 d0 0 0
Ve6 e6 0 0
Ve5 e5 0 {vdd}
Ve4 e4 0 0
Ve3 e3 0 {vdd}
Ve2 e2 0 0
Ve1 e1 0 0
Ve0 e0 0 0

* clocks held static, one state for each AC run
Vck0 ck0x 0 0
Vck1 ck1x 0 0
Rck0 ck0x ck0 25
Rck1 ck1x ck180 25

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

* long nets of the lane
Cw_outp outp 0 {0.2f*40*cfac*wire} $ 40 um CTLE to the slicers
Cw_outn outn 0 {0.2f*40*cfac*wire} $ 40 um CTLE to the slicers
Cw_vdp vdp 0 {0.2f*50*cfac*wire} $ 50 um DAC to the slicers
Cw_vdn vdn 0 {0.2f*50*cfac*wire} $ 50 um DAC to the slicers
Cw_vep vep 0 {0.2f*50*cfac*wire} $ 50 um DAC to two slicers
Cw_ven ven 0 {0.2f*50*cfac*wire} $ 50 um DAC to two slicers
Cw_ck0 ck0 0 {0.2f*30*cfac*wire} $ 30 um clock spine
Cw_ck180 ck180 0 {0.2f*30*cfac*wire} $ 30 um clock spine
Cw_ictle ictle 0 {0.2f*30*cfac*wire} $ 30 um bias to CTLE
