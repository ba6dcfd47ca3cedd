* Decision bench, both dividers as in the lane
Xdiv4 ck0 ck180 i4 i4b q4 q4b vddc 0 div2
Xdiv2g i4 i4b clk2g clk2gb q2 q2b vddc 0 div2
Cw_i4 i4 0 {0.2f*20*cfac*wire} $ 20 um
Cw_i4b i4b 0 {0.2f*20*cfac*wire} $ 20 um
Cw_q4 q4 0 {0.2f*20*cfac*wire} $ 20 um
Cw_q4b q4b 0 {0.2f*20*cfac*wire} $ 20 um
Cw_clk2g clk2g 0 {0.2f*40*cfac*wire} $ 40 um
Cw_clk2gb clk2gb 0 {0.15f*cfac*wire}
Cw_q2 q2 0 {0.15f*cfac*wire}
Cw_q2b q2b 0 {0.15f*cfac*wire}
