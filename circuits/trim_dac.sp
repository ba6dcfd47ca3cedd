* Slicer trim, switched varactors
.subckt trim_dac t5 t4 t3 t2 t1 t0 a b vdd vss
.param fp=27n sdl=36n

* sign inverter
Nsignp t5b t5 vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ static, minimum
Nsignn t5b t5 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ static, minimum

* side select, a when t5 is low
Nsela na t5b vss vss nmos_lvt nfin=8 asej={8*fp*sdl} adej={8*fp*sdl} psej={2*(8*fp+sdl)} pdej={2*(8*fp+sdl)} $ sinks the charge of all five lines
Nselb nb t5 vss vss nmos_lvt nfin=8 asej={8*fp*sdl} adej={8*fp*sdl} psej={2*(8*fp+sdl)} pdej={2*(8*fp+sdl)} $ matches Nsela

* line pull-ups
* A line is held at vdd, which leaves its varactor depleted, until its bit and the side select pull it low.
Rla4 la4 vdd {1Meg*rfac}
Rla3 la3 vdd {1Meg*rfac}
Rla2 la2 vdd {1Meg*rfac}
Rla1 la1 vdd {1Meg*rfac}
Rla0 la0 vdd {1Meg*rfac}
Rlb4 lb4 vdd {1Meg*rfac}
Rlb3 lb3 vdd {1Meg*rfac}
Rlb2 lb2 vdd {1Meg*rfac}
Rlb1 lb1 vdd {1Meg*rfac}
Rlb0 lb0 vdd {1Meg*rfac}

* line pull-downs, side a
Nla4 la4 t4 na vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ keeps the 16-fin line still during evaluation
Nla3 la3 t3 na vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ half of bit 4
Nla2 la2 t2 na vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nla1 la1 t1 na vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nla0 la0 t0 na vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum

* line pull-downs, side b
Nlb4 lb4 t4 nb vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches Nla4
Nlb3 lb3 t3 nb vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ matches Nla3
Nlb2 lb2 t2 nb vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nlb1 lb1 t1 nb vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nlb0 lb0 t0 nb vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum

* binary varactors on a
* Each gate sits on the slicer node, and a low line inverts its channel for about 45 aF a fin more.
Nva4 la4 a la4 vss nmos_lvt nfin=16 asej={16*fp*sdl} adej={16*fp*sdl} psej={2*(16*fp+sdl)} pdej={2*(16*fp+sdl)} $ bit 4
Nva3 la3 a la3 vss nmos_lvt nfin=8 asej={8*fp*sdl} adej={8*fp*sdl} psej={2*(8*fp+sdl)} pdej={2*(8*fp+sdl)} $ bit 3
Nva2 la2 a la2 vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ bit 2
Nva1 la1 a la1 vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ bit 1
Nva0 la0 a la0 vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ LSB, about 2 mV

* binary varactors on b
Nvb4 lb4 b lb4 vss nmos_lvt nfin=16 asej={16*fp*sdl} adej={16*fp*sdl} psej={2*(16*fp+sdl)} pdej={2*(16*fp+sdl)} $ matches Nva4
Nvb3 lb3 b lb3 vss nmos_lvt nfin=8 asej={8*fp*sdl} adej={8*fp*sdl} psej={2*(8*fp+sdl)} pdej={2*(8*fp+sdl)} $ matches Nva3
Nvb2 lb2 b lb2 vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches Nva2
Nvb1 lb1 b lb1 vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ matches Nva1
Nvb0 lb0 b lb0 vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ matches Nva0

* local wire loads
Cw_t5b t5b vss {0.15f*cfac*wire}
Cw_na na vss {0.15f*cfac*wire}
Cw_nb nb vss {0.15f*cfac*wire}
Cw_la4 la4 vss {0.15f*cfac*wire}
Cw_la3 la3 vss {0.15f*cfac*wire}
Cw_la2 la2 vss {0.15f*cfac*wire}
Cw_la1 la1 vss {0.15f*cfac*wire}
Cw_la0 la0 vss {0.15f*cfac*wire}
Cw_lb4 lb4 vss {0.15f*cfac*wire}
Cw_lb3 lb3 vss {0.15f*cfac*wire}
Cw_lb2 lb2 vss {0.15f*cfac*wire}
Cw_lb1 lb1 vss {0.15f*cfac*wire}
Cw_lb0 lb0 vss {0.15f*cfac*wire}
.ends trim_dac
