* Phase slice, three slicers, decoder and demuxes
.subckt phase clk inp inn vdp vdn vep ven
+ th5 th4 th3 th2 th1 th0 tl5 tl4 tl3 tl2 tl1 tl0 te5 te4 te3 te2 te1 te0
+ clk4 clk4b clk2 b3 b2 b1 b0 h3 h2 h1 h0 r3 r2 r1 r0 vdd vss

* slicers at +D, -D and E
Xhi clk inp inn vdp vdn th5 th4 th3 th2 th1 th0 qhi qhib vdd vss slicer
Xlo clk inp inn vdn vdp tl5 tl4 tl3 tl2 tl1 tl0 qlo qlob vdd vss slicer
Xerr clk inp inn vep ven te5 te4 te3 te2 te1 te0 qerr qerrb vdd vss slicer

* decoder
Xdec qhi qlo bit vdd vss xor_dec

* Delay the hi and error streams through a copy of the decoder with lo held low, so that
* all three streams reach their demuxes together and share one capture instant.
Xmhi qhi vss qhid vdd vss xor_dec
Xmerr qerr vss qerrd vdd vss xor_dec

* demultiplexers, bit, hi and error streams
Xdbit clk4 clk4b clk2 bit b3 b2 b1 b0 vdd vss demux
Xdhi clk4 clk4b clk2 qhid h3 h2 h1 h0 vdd vss demux
Xderr clk4 clk4b clk2 qerrd r3 r2 r1 r0 vdd vss demux

* local wires, 5 um from each slicer to the decoders placed beside it, 20 um from each decoder to its demux
Cw_qhi qhi vss {0.2f*5*cfac*wire}
Cw_qlo qlo vss {0.2f*5*cfac*wire}
Cw_qerr qerr vss {0.2f*5*cfac*wire}
Cw_bit bit vss {0.2f*20*cfac*wire}
Cw_qhid qhid vss {0.2f*20*cfac*wire} $ 20 um to the demux, as the bit
Cw_qerrd qerrd vss {0.2f*20*cfac*wire} $ 20 um to the demux, as the bit
Cw_qhib qhib vss {0.15f*cfac*wire}
Cw_qlob qlob vss {0.15f*cfac*wire}
Cw_qerrb qerrb vss {0.15f*cfac*wire}
.ends phase
