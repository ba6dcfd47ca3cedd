* Threshold DAC, R-2R ladders with a common-mode loop
.subckt thr_dac d5 d4 d3 d2 d1 d0 e6 e5 e4 e3 e2 e1 e0 vdp vdn vep ven outp outn ictle vdd vss
.param fp=27n sdl=36n

* invert the code bits for the falling ladders
Nd5p d5b d5 vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, the pin sees gates only
Nd5n d5b d5 vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, counted in each leg
Nd4p d4b d4 vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, the pin sees gates only
Nd4n d4b d4 vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, counted in each leg
Nd3p d3b d3 vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, the pin sees gates only
Nd3n d3b d3 vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, counted in each leg
Nd2p d2b d2 vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, the pin sees gates only
Nd2n d2b d2 vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, counted in each leg
Nd1p d1b d1 vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, the pin sees gates only
Nd1n d1b d1 vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, counted in each leg
Nd0p d0b d0 vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, the pin sees gates only
Nd0n d0b d0 vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, counted in each leg
Ne6p e6b e6 vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, the pin sees gates only
Ne6n e6b e6 vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, counted in each leg
Ne5p e5b e5 vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, the pin sees gates only
Ne5n e5b e5 vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, counted in each leg
Ne4p e4b e4 vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, the pin sees gates only
Ne4n e4b e4 vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, counted in each leg
Ne3p e3b e3 vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, the pin sees gates only
Ne3n e3b e3 vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, counted in each leg
Ne2p e2b e2 vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, the pin sees gates only
Ne2n e2b e2 vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, counted in each leg
Ne1p e1b e1 vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, the pin sees gates only
Ne1n e1b e1 vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, counted in each leg
Ne0p e0b e0 vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, the pin sees gates only
Ne0n e0b e0 vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ about 1.5 kohm, counted in each leg

* invert again for the rising ladders
Nd5tp d5t d5b vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter
Nd5tn d5t d5b vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter
Nd4tp d4t d4b vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter
Nd4tn d4t d4b vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter
Nd3tp d3t d3b vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter
Nd3tn d3t d3b vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter
Nd2tp d2t d2b vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter
Nd2tn d2t d2b vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter
Nd1tp d1t d1b vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter
Nd1tn d1t d1b vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter
Nd0tp d0t d0b vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter
Nd0tn d0t d0b vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter
Ne6tp e6t e6b vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter
Ne6tn e6t e6b vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter
Ne5tp e5t e5b vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter
Ne5tn e5t e5b vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter
Ne4tp e4t e4b vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter
Ne4tn e4t e4b vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter
Ne3tp e3t e3b vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter
Ne3tn e3t e3b vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter
Ne2tp e2t e2b vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter
Ne2tn e2t e2b vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter
Ne1tp e1t e1b vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter
Ne1tn e1t e1b vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter
Ne0tp e0t e0b vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter
Ne0tn e0t e0b vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the first inverter

* fixed top bit of the D ladders, through the same on-resistance as a driven leg
Ndhi dhi vss vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ always on, matches the inverters
Ndlo dlo vdd vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ always on, matches the inverters

* Every ladder has seven legs. D is offset binary with its top bit held, E has e6 inverted.
* The falling ladders mirror the rising ones, termination included, so that each pair's
* midpoint does not move with the code. Legs and terminations are 98.5k, so that with the
* switch's 1.5 kohm they come to 2R.

* vdp = mid + 2 mV x D
Rldpl0 d0t ldp0 {98.5k*rfac}
Rldpl1 d1t ldp1 {98.5k*rfac}
Rldpl2 d2t ldp2 {98.5k*rfac}
Rldpl3 d3t ldp3 {98.5k*rfac}
Rldpl4 d4t ldp4 {98.5k*rfac}
Rldpl5 d5t ldp5 {98.5k*rfac}
Rldpl6 dhi ldp6 {98.5k*rfac}
Rldpt ldp0 ldpz {98.5k*rfac}
Nldpz ldpz vdd vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ always on, matches the inverters
Rldps0 ldp0 ldp1 {50k*rfac}
Rldps1 ldp1 ldp2 {50k*rfac}
Rldps2 ldp2 ldp3 {50k*rfac}
Rldps3 ldp3 ldp4 {50k*rfac}
Rldps4 ldp4 ldp5 {50k*rfac}
Rldps5 ldp5 ldp6 {50k*rfac}
Rldpa ldp6 vdp {18.36k*rfac} $ with the ladder's 50k, 0.366 of the output conductance for 2 mV a code
Rldph vdp vdd {83.3k*rfac} $ keeps vmid below vdd less 0.12 V at ff
Rldpm vdp vmid {80.8k*rfac} $ output at 25k in all
Rldpx vdp ms {1Meg*rfac} $ senses the midpoint, 2.5% of the output conductance

* vdn = mid - 2 mV x D
Rldnl0 d0b ldn0 {98.5k*rfac}
Rldnl1 d1b ldn1 {98.5k*rfac}
Rldnl2 d2b ldn2 {98.5k*rfac}
Rldnl3 d3b ldn3 {98.5k*rfac}
Rldnl4 d4b ldn4 {98.5k*rfac}
Rldnl5 d5b ldn5 {98.5k*rfac}
Rldnl6 dlo ldn6 {98.5k*rfac}
Rldnt ldn0 ldnz {98.5k*rfac}
Nldnz ldnz vss vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ always on, matches the inverters
Rldns0 ldn0 ldn1 {50k*rfac}
Rldns1 ldn1 ldn2 {50k*rfac}
Rldns2 ldn2 ldn3 {50k*rfac}
Rldns3 ldn3 ldn4 {50k*rfac}
Rldns4 ldn4 ldn5 {50k*rfac}
Rldns5 ldn5 ldn6 {50k*rfac}
Rldna ldn6 vdn {18.36k*rfac} $ with the ladder's 50k, 0.366 of the output conductance for 2 mV a code
Rldnh vdn vdd {83.3k*rfac} $ keeps vmid below vdd less 0.12 V at ff
Rldnm vdn vmid {80.8k*rfac} $ output at 25k in all
Rldnx vdn ms {1Meg*rfac} $ senses the midpoint, 2.5% of the output conductance

* vep = mid + 2 mV x E
Rlepl0 e0t lep0 {98.5k*rfac}
Rlepl1 e1t lep1 {98.5k*rfac}
Rlepl2 e2t lep2 {98.5k*rfac}
Rlepl3 e3t lep3 {98.5k*rfac}
Rlepl4 e4t lep4 {98.5k*rfac}
Rlepl5 e5t lep5 {98.5k*rfac}
Rlepl6 e6b lep6 {98.5k*rfac}
Rlept lep0 lepz {98.5k*rfac}
Nlepz lepz vdd vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ always on, matches the inverters
Rleps0 lep0 lep1 {50k*rfac}
Rleps1 lep1 lep2 {50k*rfac}
Rleps2 lep2 lep3 {50k*rfac}
Rleps3 lep3 lep4 {50k*rfac}
Rleps4 lep4 lep5 {50k*rfac}
Rleps5 lep5 lep6 {50k*rfac}
Rlepa lep6 vep {18.36k*rfac} $ with the ladder's 50k, 0.366 of the output conductance for 2 mV a code
Rleph vep vdd {83.3k*rfac} $ keeps vmid below vdd less 0.12 V at ff
Rlepm vep vmid {80.8k*rfac} $ output at 25k in all
Rlepx vep ms {1Meg*rfac} $ senses the midpoint, 2.5% of the output conductance

* ven = mid - 2 mV x E
Rlenl0 e0b len0 {98.5k*rfac}
Rlenl1 e1b len1 {98.5k*rfac}
Rlenl2 e2b len2 {98.5k*rfac}
Rlenl3 e3b len3 {98.5k*rfac}
Rlenl4 e4b len4 {98.5k*rfac}
Rlenl5 e5b len5 {98.5k*rfac}
Rlenl6 e6t len6 {98.5k*rfac}
Rlent len0 lenz {98.5k*rfac}
Nlenz lenz vss vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ always on, matches the inverters
Rlens0 len0 len1 {50k*rfac}
Rlens1 len1 len2 {50k*rfac}
Rlens2 len2 len3 {50k*rfac}
Rlens3 len3 len4 {50k*rfac}
Rlens4 len4 len5 {50k*rfac}
Rlens5 len5 len6 {50k*rfac}
Rlena len6 ven {18.36k*rfac} $ with the ladder's 50k, 0.366 of the output conductance for 2 mV a code
Rlenh ven vdd {83.3k*rfac} $ keeps vmid below vdd less 0.12 V at ff
Rlenm ven vmid {80.8k*rfac} $ output at 25k in all
Rlenx ven ms {1Meg*rfac} $ senses the midpoint, 2.5% of the output conductance

* sense the CTLE's output common mode
* The taps sit at the CTLE's outputs, so that the long route carries only the sensed node.
Rcsp outp cs {1Meg*rfac}
Rcsn outn cs {1Meg*rfac}
Ccs cs vss {20f*cfac} $ filters the data's common mode, 10 ns with the taps

* error amplifier, ms against cs
Ntail tl ictle vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ 5 uA from the CTLE's own mirror reference
Nina ma ms tl vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ weak inversion for gm
Ninb g cs tl vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ matches Nina
Nla ma ma vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ mirror load
Nlb g ma vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ matches Nla
Cc g vdd {1p*cfac} $ dominant pole, unity gain well below the outputs' own poles

* drive vmid
Nout vmid g vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ 4 times Nla, so the offset vanishes at 10 uA
Nsink vmid ictle vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 10 uA, lets vmid fall as well as rise

* kickback decoupling
Cdp vdp vss {200f*cfac} $ four reference gates of about 1 fF with Miller, times 50
Cdn vdn vss {200f*cfac} $ matches Cdp
Cep vep vss {100f*cfac} $ two reference gates, times 50
Cen ven vss {100f*cfac} $ matches Cep

* local wire loads
Cw_d5b d5b vss {0.15f*cfac*wire}
Cw_d4b d4b vss {0.15f*cfac*wire}
Cw_d3b d3b vss {0.15f*cfac*wire}
Cw_d2b d2b vss {0.15f*cfac*wire}
Cw_d1b d1b vss {0.15f*cfac*wire}
Cw_d0b d0b vss {0.15f*cfac*wire}
Cw_e6b e6b vss {0.15f*cfac*wire}
Cw_e5b e5b vss {0.15f*cfac*wire}
Cw_e4b e4b vss {0.15f*cfac*wire}
Cw_e3b e3b vss {0.15f*cfac*wire}
Cw_e2b e2b vss {0.15f*cfac*wire}
Cw_e1b e1b vss {0.15f*cfac*wire}
Cw_e0b e0b vss {0.15f*cfac*wire}
Cw_d5t d5t vss {0.15f*cfac*wire}
Cw_d4t d4t vss {0.15f*cfac*wire}
Cw_d3t d3t vss {0.15f*cfac*wire}
Cw_d2t d2t vss {0.15f*cfac*wire}
Cw_d1t d1t vss {0.15f*cfac*wire}
Cw_d0t d0t vss {0.15f*cfac*wire}
Cw_e6t e6t vss {0.15f*cfac*wire}
Cw_e5t e5t vss {0.15f*cfac*wire}
Cw_e4t e4t vss {0.15f*cfac*wire}
Cw_e3t e3t vss {0.15f*cfac*wire}
Cw_e2t e2t vss {0.15f*cfac*wire}
Cw_e1t e1t vss {0.15f*cfac*wire}
Cw_e0t e0t vss {0.15f*cfac*wire}
Cw_dhi dhi vss {0.15f*cfac*wire}
Cw_dlo dlo vss {0.15f*cfac*wire}
Cw_ldp0 ldp0 vss {0.15f*cfac*wire}
Cw_ldp1 ldp1 vss {0.15f*cfac*wire}
Cw_ldp2 ldp2 vss {0.15f*cfac*wire}
Cw_ldp3 ldp3 vss {0.15f*cfac*wire}
Cw_ldp4 ldp4 vss {0.15f*cfac*wire}
Cw_ldp5 ldp5 vss {0.15f*cfac*wire}
Cw_ldp6 ldp6 vss {0.15f*cfac*wire}
Cw_ldpz ldpz vss {0.15f*cfac*wire}
Cw_ldn0 ldn0 vss {0.15f*cfac*wire}
Cw_ldn1 ldn1 vss {0.15f*cfac*wire}
Cw_ldn2 ldn2 vss {0.15f*cfac*wire}
Cw_ldn3 ldn3 vss {0.15f*cfac*wire}
Cw_ldn4 ldn4 vss {0.15f*cfac*wire}
Cw_ldn5 ldn5 vss {0.15f*cfac*wire}
Cw_ldn6 ldn6 vss {0.15f*cfac*wire}
Cw_ldnz ldnz vss {0.15f*cfac*wire}
Cw_lep0 lep0 vss {0.15f*cfac*wire}
Cw_lep1 lep1 vss {0.15f*cfac*wire}
Cw_lep2 lep2 vss {0.15f*cfac*wire}
Cw_lep3 lep3 vss {0.15f*cfac*wire}
Cw_lep4 lep4 vss {0.15f*cfac*wire}
Cw_lep5 lep5 vss {0.15f*cfac*wire}
Cw_lep6 lep6 vss {0.15f*cfac*wire}
Cw_lepz lepz vss {0.15f*cfac*wire}
Cw_len0 len0 vss {0.15f*cfac*wire}
Cw_len1 len1 vss {0.15f*cfac*wire}
Cw_len2 len2 vss {0.15f*cfac*wire}
Cw_len3 len3 vss {0.15f*cfac*wire}
Cw_len4 len4 vss {0.15f*cfac*wire}
Cw_len5 len5 vss {0.15f*cfac*wire}
Cw_len6 len6 vss {0.15f*cfac*wire}
Cw_lenz lenz vss {0.15f*cfac*wire}
Cw_ms ms vss {0.15f*cfac*wire}
Cw_tl tl vss {0.15f*cfac*wire}
Cw_ma ma vss {0.15f*cfac*wire}
Cw_g g vss {0.15f*cfac*wire}
Cw_vmid vmid vss {0.15f*cfac*wire}
Cw_cs cs vss {0.2f*30*cfac*wire} $ 30 um from the CTLE
.ends thr_dac
