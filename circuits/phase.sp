* Phase slice, three slicers, decoder and demuxes

* Word clock for the three demuxes
* Every device takes its junction areas from its fin count:
* area nfin*fp*sdl, perimeter 2*(nfin*fp+sdl).
* clk2d rises about 80 ps after clk2 falls at tt, so the word register samples
* clear of both 4 GHz phases. clk2db is its complement, taken from the same
* node as clk2d's predriver to keep the two within a small skew.
.subckt phase_clk2 clk2 clk2d clk2db vdd vss
.param fp=27n sdl=36n

* delay stages
N1p d1 clk2 vdd vdd pmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; delay stage, light load on clk2g
N1n d1 clk2 vss vss nmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; delay stage, light load on clk2g
N2p d2 d1 vdd vdd pmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; delay stage
N2n d2 d1 vss vss nmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; delay stage
N3p d3 d2 vdd vdd pmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; delay stage
N3n d3 d2 vss vss nmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; delay stage
N4p d4 d3 vdd vdd pmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; delay stage
N4n d4 d3 vss vss nmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; delay stage
N5p d5 d4 vdd vdd pmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; delay stage
N5n d5 d4 vss vss nmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; delay stage
N6p d6 d5 vdd vdd pmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; delay stage
N6n d6 d5 vss vss nmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; delay stage
N7p d7 d6 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} ; drives the clk2db driver and the predriver
N7n d7 d6 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} ; drives the clk2db driver and the predriver

* predriver and drivers
Npdp d8 d7 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} ; one fast stage of skew into the clk2d driver
Npdn d8 d7 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} ; one fast stage of skew into the clk2d driver
Ndbp clk2db d7 vdd vdd pmos_lvt nfin=6 asej={6*fp*sdl} adej={6*fp*sdl} psej={2*(6*fp+sdl)} pdej={2*(6*fp+sdl)} ; 60 latch clock gates and 20 um
Ndbn clk2db d7 vss vss nmos_lvt nfin=6 asej={6*fp*sdl} adej={6*fp*sdl} psej={2*(6*fp+sdl)} pdej={2*(6*fp+sdl)} ; 60 latch clock gates and 20 um
Ndp clk2d d8 vdd vdd pmos_lvt nfin=6 asej={6*fp*sdl} adej={6*fp*sdl} psej={2*(6*fp+sdl)} pdej={2*(6*fp+sdl)} ; 60 latch clock gates and 20 um
Ndn clk2d d8 vss vss nmos_lvt nfin=6 asej={6*fp*sdl} adej={6*fp*sdl} psej={2*(6*fp+sdl)} pdej={2*(6*fp+sdl)} ; 60 latch clock gates and 20 um

* local wire loads
Cw_d1 d1 vss {0.15f*cfac*wire}
Cw_d2 d2 vss {0.15f*cfac*wire}
Cw_d3 d3 vss {0.15f*cfac*wire}
Cw_d4 d4 vss {0.15f*cfac*wire}
Cw_d5 d5 vss {0.15f*cfac*wire}
Cw_d6 d6 vss {0.15f*cfac*wire}
Cw_d7 d7 vss {0.15f*cfac*wire}
Cw_d8 d8 vss {0.15f*cfac*wire}
.ends phase_clk2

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

* word clock for the three demuxes
Xck2 clk2 clk2d clk2db vdd vss phase_clk2

* demultiplexers, bit, hi and error streams
Xdbit clk4 clk4b clk2d clk2db bit b3 b2 b1 b0 vdd vss demux
Xdhi clk4 clk4b clk2d clk2db qhid h3 h2 h1 h0 vdd vss demux
Xderr clk4 clk4b clk2d clk2db qerrd r3 r2 r1 r0 vdd vss demux

* local wires, 5 um from each slicer to the decoders placed beside it, 20 um from each decoder to its demux
Cw_qhi qhi vss {0.2f*5*cfac*wire}
Cw_qlo qlo vss {0.2f*5*cfac*wire}
Cw_qerr qerr vss {0.2f*5*cfac*wire}
Cw_bit bit vss {0.2f*20*cfac*wire}
Cw_qhid qhid vss {0.2f*20*cfac*wire} $ 20 um to the demux, as the bit
Cw_qerrd qerrd vss {0.2f*20*cfac*wire} $ 20 um to the demux, as the bit
Cw_clk2d clk2d vss {0.2f*20*cfac*wire} $ 20 um across the three demuxes
Cw_clk2db clk2db vss {0.2f*20*cfac*wire} $ 20 um across the three demuxes
Cw_qhib qhib vss {0.15f*cfac*wire}
Cw_qlob qlob vss {0.15f*cfac*wire}
Cw_qerrb qerrb vss {0.15f*cfac*wire}
.ends phase
