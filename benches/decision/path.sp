* Decision bench, both phase slices with the lane's demux clocks
.include front.sp

* trims at zero
Xeven ck0 outp outn vdp vdn vep ven 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ EVEN_CLK4 EVEN_CLK4B clk2g be3 be2 be1 be0 he3 he2 he1 he0 re3 re2 re1 re0 vddc 0 phase
Xodd ck180 outp outn vdp vdn vep ven 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ ODD_CLK4 ODD_CLK4B clk2g bo3 bo2 bo1 bo0 ho3 ho2 ho1 ho0 ro3 ro2 ro1 ro0 vddc 0 phase
Cw_be3 be3 0 {0.2f*40*cfac*wire} $ 40 um
Cw_be2 be2 0 {0.2f*40*cfac*wire} $ 40 um
Cw_be1 be1 0 {0.2f*40*cfac*wire} $ 40 um
Cw_be0 be0 0 {0.2f*40*cfac*wire} $ 40 um
Cw_he3 he3 0 {0.2f*40*cfac*wire} $ 40 um
Cw_he2 he2 0 {0.2f*40*cfac*wire} $ 40 um
Cw_he1 he1 0 {0.2f*40*cfac*wire} $ 40 um
Cw_he0 he0 0 {0.2f*40*cfac*wire} $ 40 um
Cw_re3 re3 0 {0.2f*40*cfac*wire} $ 40 um
Cw_re2 re2 0 {0.2f*40*cfac*wire} $ 40 um
Cw_re1 re1 0 {0.2f*40*cfac*wire} $ 40 um
Cw_re0 re0 0 {0.2f*40*cfac*wire} $ 40 um
Cw_bo3 bo3 0 {0.2f*40*cfac*wire} $ 40 um
Cw_bo2 bo2 0 {0.2f*40*cfac*wire} $ 40 um
Cw_bo1 bo1 0 {0.2f*40*cfac*wire} $ 40 um
Cw_bo0 bo0 0 {0.2f*40*cfac*wire} $ 40 um
Cw_ho3 ho3 0 {0.2f*40*cfac*wire} $ 40 um
Cw_ho2 ho2 0 {0.2f*40*cfac*wire} $ 40 um
Cw_ho1 ho1 0 {0.2f*40*cfac*wire} $ 40 um
Cw_ho0 ho0 0 {0.2f*40*cfac*wire} $ 40 um
Cw_ro3 ro3 0 {0.2f*40*cfac*wire} $ 40 um
Cw_ro2 ro2 0 {0.2f*40*cfac*wire} $ 40 um
Cw_ro1 ro1 0 {0.2f*40*cfac*wire} $ 40 um
Cw_ro0 ro0 0 {0.2f*40*cfac*wire} $ 40 um
