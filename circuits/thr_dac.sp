* Threshold DAC, R-2R ladders
.subckt thr_dac d5 d4 d3 d2 d1 d0 e6 e5 e4 e3 e2 e1 e0 vdp vdn vep ven vdd vss
.param fp=27n sdl=36n

* bit inverters, the inverted bits drive the falling ladders
Nd5p d5b d5 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 400k legs
Nd5n d5b d5 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 400k legs
Nd4p d4b d4 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 400k legs
Nd4n d4b d4 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 400k legs
Nd3p d3b d3 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 400k legs
Nd3n d3b d3 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 400k legs
Nd2p d2b d2 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 400k legs
Nd2n d2b d2 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 400k legs
Nd1p d1b d1 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 400k legs
Nd1n d1b d1 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 400k legs
Nd0p d0b d0 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 400k legs
Nd0n d0b d0 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 400k legs
Ne6p e6b e6 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 200k legs
Ne6n e6b e6 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 200k legs
Ne5p e5b e5 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 200k legs
Ne5n e5b e5 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 200k legs
Ne4p e4b e4 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 200k legs
Ne4n e4b e4 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 200k legs
Ne3p e3b e3 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 200k legs
Ne3n e3b e3 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 200k legs
Ne2p e2b e2 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 200k legs
Ne2n e2b e2 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 200k legs
Ne1p e1b e1 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 200k legs
Ne1n e1b e1 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 200k legs
Ne0p e0b e0 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 200k legs
Ne0n e0b e0 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ 2 kohm against 200k legs

* The code pins drive the rising ladders directly and source up to 4 uA each.
* Levels and steps scale with vdd, so 0.50 V and 2 mV a side hold at 0.7 V only.

* vdp = 0.5 V + 2 mV x D
Rldpl0 d0 ldp0 {400k*rfac}
Rldpl1 d1 ldp1 {400k*rfac}
Rldpl2 d2 ldp2 {400k*rfac}
Rldpl3 d3 ldp3 {400k*rfac}
Rldpl4 d4 ldp4 {400k*rfac}
Rldpl5 d5 ldp5 {400k*rfac}
Rldpt ldp0 vss {400k*rfac}
Rldps0 ldp0 ldp1 {200k*rfac}
Rldps1 ldp1 ldp2 {200k*rfac}
Rldps2 ldp2 ldp3 {200k*rfac}
Rldps3 ldp3 ldp4 {200k*rfac}
Rldps4 ldp4 ldp5 {200k*rfac}
Rldpa ldp5 vdp {73.4k*rfac}
Rldph vdp vdd {70k*rfac}
Rldpb vdp vss {486.1k*rfac}

* vdn = 0.5 V - 2 mV x D, from the inverted bits
Rldnl0 d0b ldn0 {400k*rfac}
Rldnl1 d1b ldn1 {400k*rfac}
Rldnl2 d2b ldn2 {400k*rfac}
Rldnl3 d3b ldn3 {400k*rfac}
Rldnl4 d4b ldn4 {400k*rfac}
Rldnl5 d5b ldn5 {400k*rfac}
Rldnt ldn0 vss {400k*rfac}
Rldns0 ldn0 ldn1 {200k*rfac}
Rldns1 ldn1 ldn2 {200k*rfac}
Rldns2 ldn2 ldn3 {200k*rfac}
Rldns3 ldn3 ldn4 {200k*rfac}
Rldns4 ldn4 ldn5 {200k*rfac}
Rldna ldn5 vdn {73.4k*rfac}
Rldnh vdn vdd {93.58k*rfac}
Rldnb vdn vss {176.8k*rfac}

* vep = 0.5 V + 2 mV x E, offset binary
Rlepl0 e0 lep0 {200k*rfac}
Rlepl1 e1 lep1 {200k*rfac}
Rlepl2 e2 lep2 {200k*rfac}
Rlepl3 e3 lep3 {200k*rfac}
Rlepl4 e4 lep4 {200k*rfac}
Rlepl5 e5 lep5 {200k*rfac}
Rlepl6 e6b lep6 {200k*rfac}
Rlept lep0 vss {200k*rfac}
Rleps0 lep0 lep1 {100k*rfac}
Rleps1 lep1 lep2 {100k*rfac}
Rleps2 lep2 lep3 {100k*rfac}
Rleps3 lep3 lep4 {100k*rfac}
Rleps4 lep4 lep5 {100k*rfac}
Rleps5 lep5 lep6 {100k*rfac}
Rlepa lep6 vep {36.7k*rfac}
Rleph vep vdd {94.09k*rfac}
Rlepb vep vss {486.1k*rfac}

* ven = 0.5 V - 2 mV x E
Rlenl0 e0b len0 {200k*rfac}
Rlenl1 e1b len1 {200k*rfac}
Rlenl2 e2b len2 {200k*rfac}
Rlenl3 e3b len3 {200k*rfac}
Rlenl4 e4b len4 {200k*rfac}
Rlenl5 e5b len5 {200k*rfac}
Rlenl6 e6 len6 {200k*rfac}
Rlent len0 vss {200k*rfac}
Rlens0 len0 len1 {100k*rfac}
Rlens1 len1 len2 {100k*rfac}
Rlens2 len2 len3 {100k*rfac}
Rlens3 len3 len4 {100k*rfac}
Rlens4 len4 len5 {100k*rfac}
Rlens5 len5 len6 {100k*rfac}
Rlena len6 ven {36.7k*rfac}
Rlenh ven vdd {93.58k*rfac}
Rlenb ven vss {500k*rfac}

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
Cw_ldp0 ldp0 vss {0.15f*cfac*wire}
Cw_ldp1 ldp1 vss {0.15f*cfac*wire}
Cw_ldp2 ldp2 vss {0.15f*cfac*wire}
Cw_ldp3 ldp3 vss {0.15f*cfac*wire}
Cw_ldp4 ldp4 vss {0.15f*cfac*wire}
Cw_ldp5 ldp5 vss {0.15f*cfac*wire}
Cw_ldn0 ldn0 vss {0.15f*cfac*wire}
Cw_ldn1 ldn1 vss {0.15f*cfac*wire}
Cw_ldn2 ldn2 vss {0.15f*cfac*wire}
Cw_ldn3 ldn3 vss {0.15f*cfac*wire}
Cw_ldn4 ldn4 vss {0.15f*cfac*wire}
Cw_ldn5 ldn5 vss {0.15f*cfac*wire}
Cw_lep0 lep0 vss {0.15f*cfac*wire}
Cw_lep1 lep1 vss {0.15f*cfac*wire}
Cw_lep2 lep2 vss {0.15f*cfac*wire}
Cw_lep3 lep3 vss {0.15f*cfac*wire}
Cw_lep4 lep4 vss {0.15f*cfac*wire}
Cw_lep5 lep5 vss {0.15f*cfac*wire}
Cw_lep6 lep6 vss {0.15f*cfac*wire}
Cw_len0 len0 vss {0.15f*cfac*wire}
Cw_len1 len1 vss {0.15f*cfac*wire}
Cw_len2 len2 vss {0.15f*cfac*wire}
Cw_len3 len3 vss {0.15f*cfac*wire}
Cw_len4 len4 vss {0.15f*cfac*wire}
Cw_len5 len5 vss {0.15f*cfac*wire}
Cw_len6 len6 vss {0.15f*cfac*wire}
.ends thr_dac
