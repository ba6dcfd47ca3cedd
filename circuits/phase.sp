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

* demultiplexers, bit, hi and error streams
Xdbit clk4 clk4b clk2 bit b3 b2 b1 b0 vdd vss demux
Xdhi clk4 clk4b clk2 qhi h3 h2 h1 h0 vdd vss demux
Xderr clk4 clk4b clk2 qerr r3 r2 r1 r0 vdd vss demux

* local wires, 20 um from each slicer to its decoder and demux
Cw_qhi qhi vss {0.2f*20*cfac*wire}
Cw_qlo qlo vss {0.2f*20*cfac*wire}
Cw_qerr qerr vss {0.2f*20*cfac*wire}
Cw_bit bit vss {0.2f*20*cfac*wire}
Cw_qhib qhib vss {0.15f*cfac*wire}
Cw_qlob qlob vss {0.15f*cfac*wire}
Cw_qerrb qerrb vss {0.15f*cfac*wire}
.ends phase
