* Demultiplexer, one to four

* Every device takes its junction areas from its fin count:
* area nfin*fp*sdl, perimeter 2*(nfin*fp+sdl).

* C2MOS latch with a clocked keeper
* x follows ~d while en is high, y is its inverse.
.subckt demux_c2mos d x y en enb vdd vss params: nin=1 nout=1
.param fp=27n sdl=36n
Nip1 ip d vdd vdd pmos_lvt nfin={nin} asej={nin*fp*sdl} adej={nin*fp*sdl} psej={2*(nin*fp+sdl)} pdej={2*(nin*fp+sdl)} ; set per latch
Nip2 x enb ip vdd pmos_lvt nfin={nin} asej={nin*fp*sdl} adej={nin*fp*sdl} psej={2*(nin*fp+sdl)} pdej={2*(nin*fp+sdl)} ; as Nip1
Nin2 x en in vss nmos_lvt nfin={nin} asej={nin*fp*sdl} adej={nin*fp*sdl} psej={2*(nin*fp+sdl)} pdej={2*(nin*fp+sdl)} ; as Nip1
Nin1 in d vss vss nmos_lvt nfin={nin} asej={nin*fp*sdl} adej={nin*fp*sdl} psej={2*(nin*fp+sdl)} pdej={2*(nin*fp+sdl)} ; as Nip1
Nyp y x vdd vdd pmos_lvt nfin={nout} asej={nout*fp*sdl} adej={nout*fp*sdl} psej={2*(nout*fp+sdl)} pdej={2*(nout*fp+sdl)} ; keeper and its fanout, set per latch
Nyn y x vss vss nmos_lvt nfin={nout} asej={nout*fp*sdl} adej={nout*fp*sdl} psej={2*(nout*fp+sdl)} pdej={2*(nout*fp+sdl)} ; as Nyp
Nkp1 kp y vdd vdd pmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; minimum keeper
Nkp2 x en kp vdd pmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; minimum keeper
Nkn2 x enb kn vss nmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; minimum keeper
Nkn1 kn y vss vss nmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; minimum keeper
Cw_ip ip vss {0.15f*cfac*wire}
Cw_in in vss {0.15f*cfac*wire}
Cw_kp kp vss {0.15f*cfac*wire}
Cw_kn kn vss {0.15f*cfac*wire}
.ends demux_c2mos

* Transmission-gate latch with a clocked keeper
* x follows d while en is high, y is its inverse. The input must come from an
* inverter, never from a storage node, because the gate shares charge with it.
.subckt demux_tg d x y en enb vdd vss params: ntg=1 nout=1
.param fp=27n sdl=36n
Ntn x en d vss nmos_lvt nfin={ntg} asej={ntg*fp*sdl} adej={ntg*fp*sdl} psej={2*(ntg*fp+sdl)} pdej={2*(ntg*fp+sdl)} ; set per latch
Ntp x enb d vdd pmos_lvt nfin={ntg} asej={ntg*fp*sdl} adej={ntg*fp*sdl} psej={2*(ntg*fp+sdl)} pdej={2*(ntg*fp+sdl)} ; as Ntn
Nyp y x vdd vdd pmos_lvt nfin={nout} asej={nout*fp*sdl} adej={nout*fp*sdl} psej={2*(nout*fp+sdl)} pdej={2*(nout*fp+sdl)} ; keeper and its fanout, set per latch
Nyn y x vss vss nmos_lvt nfin={nout} asej={nout*fp*sdl} adej={nout*fp*sdl} psej={2*(nout*fp+sdl)} pdej={2*(nout*fp+sdl)} ; as Nyp
Nkp1 kp y vdd vdd pmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; minimum keeper
Nkp2 x en kp vdd pmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; minimum keeper
Nkn2 x enb kn vss nmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; minimum keeper
Nkn1 kn y vss vss nmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; minimum keeper
Cw_kp kp vss {0.15f*cfac*wire}
Cw_kn kn vss {0.15f*cfac*wire}
.ends demux_tg

.subckt demux clk4 clk4b clk2d clk2db d q3 q2 q1 q0 vdd vss
.param fp=27n sdl=36n

* Connect the even streams to clk4 = qb and clk4b = q of the first divider,
* and the odd streams to clk4 = i and clk4b = ib. Each bit is then captured
* about 100 ps after its slicer clock edge, and the odd word holds the same
* bit indices as the even word. The error streams have no such margin. An
* error decision that settles more than 77 ps after its clock edge (fast
* corner, 2 ps steps) may be captured as the previous decision.

* buffer the 4 GHz clocks
Nk1p clk4_inv clk4 vdd vdd pmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; light load on the divider
Nk1n clk4_inv clk4 vss vss nmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; light load on the divider
Nk2p clk4_loc clk4_inv vdd vdd pmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; 14 fins of clock gates, stiff against the data coupling through the 3-fin masters
Nk2n clk4_loc clk4_inv vss vss nmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; 14 fins of clock gates, stiff against the data coupling through the 3-fin masters
Nkb1p clk4b_inv clk4b vdd vdd pmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; light load on the divider
Nkb1n clk4b_inv clk4b vss vss nmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; light load on the divider
Nkb2p clk4b_loc clk4b_inv vdd vdd pmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; 14 fins of clock gates, stiff against the data coupling through the 3-fin masters
Nkb2n clk4b_loc clk4b_inv vss vss nmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; 14 fins of clock gates, stiff against the data coupling through the 3-fin masters

* Slow the first stage to put the capture edges near the middle of the decision
* window. The lighter clock load of the latch retiming had moved them early, and
* the error streams' setup slack at ss had fallen below 15 ps.
Cd_clk4 clk4_inv vss {0.25f*cfac} ; about 6 ps at ss
Cd_clk4b clk4b_inv vss {0.25f*cfac} ; about 6 ps at ss

* capture on both 4 GHz edges
* The master inputs are 3 fins, because a minimum master took up to 43 ps of
* setup at tt and left the bit stream no slack.
Xam d a_mb a_m clk4b_loc clk4_loc vdd vss demux_c2mos nin=3 nout=1 ; short setup, minimum keeper loop
Xas a_mb a_s a_sb clk4_loc clk4b_loc vdd vss demux_c2mos nin=1 nout=2 ; a_sb drives two latch inputs and an inverter
Xbm d b_mb b_m clk4_loc clk4b_loc vdd vss demux_c2mos nin=3 nout=1 ; short setup, minimum keeper loop
Xbs b_mb b_s b_sb clk4b_loc clk4_loc vdd vss demux_c2mos nin=1 nout=1 ; minimum, one latch input

* hold b through the next clk4 high phase, so a and e change together
Xe b_sb e_x e_y clk4_loc clk4b_loc vdd vss demux_tg ntg=1 nout=2 ; e_y drives a latch input and an inverter

* invert for the paths with an odd latch count
Nap a_p a_sb vdd vdd pmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; one latch input
Nan a_p a_sb vss vss nmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; one latch input
Nep e_n e_y vdd vdd pmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; one latch input
Nen e_n e_y vss vss nmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; one latch input

* take bits 1 and 0 on the falling edge of clk2d and hold them a half cycle
Xa1m a_sb a1m_x a1m_y clk2d clk2db vdd vss demux_tg ntg=1 nout=1 ; minimum
Xa1s a1m_y a1s_x a1s_y clk2db clk2d vdd vss demux_tg ntg=1 nout=1 ; minimum
Xa1o a1s_y a1o_x q1 clk2d clk2db vdd vss demux_tg ntg=2 nout=3 ; output drives 40 um and a logic input
Xe0m e_n e0m_x e0m_y clk2d clk2db vdd vss demux_tg ntg=1 nout=1 ; minimum
Xe0s e0m_y e0s_x e0s_y clk2db clk2d vdd vss demux_tg ntg=1 nout=1 ; minimum
Xe0o e0s_y e0o_x q0 clk2d clk2db vdd vss demux_tg ntg=2 nout=3 ; output drives 40 um and a logic input

* take bits 3 and 2 on the rising edge of clk2d
Xa3m a_p a3m_x a3m_y clk2db clk2d vdd vss demux_tg ntg=1 nout=1 ; minimum
Xa3o a3m_y a3o_x q3 clk2d clk2db vdd vss demux_tg ntg=2 nout=3 ; output drives 40 um and a logic input
Xe2m e_y e2m_x e2m_y clk2db clk2d vdd vss demux_tg ntg=1 nout=1 ; minimum
Xe2o e2m_y e2o_x q2 clk2d clk2db vdd vss demux_tg ntg=2 nout=3 ; output drives 40 um and a logic input

* local wire loads
Cw_clk4_inv clk4_inv vss {0.15f*cfac*wire}
Cw_clk4b_inv clk4b_inv vss {0.15f*cfac*wire}
Cw_clk4_loc clk4_loc vss {0.2f*5*cfac*wire} ; 5 um, across five latches
Cw_clk4b_loc clk4b_loc vss {0.2f*5*cfac*wire} ; 5 um, across five latches
Cw_a_mb a_mb vss {0.15f*cfac*wire}
Cw_a_m a_m vss {0.15f*cfac*wire}
Cw_a_s a_s vss {0.15f*cfac*wire}
Cw_a_sb a_sb vss {0.15f*cfac*wire}
Cw_b_mb b_mb vss {0.15f*cfac*wire}
Cw_b_m b_m vss {0.15f*cfac*wire}
Cw_b_s b_s vss {0.15f*cfac*wire}
Cw_b_sb b_sb vss {0.15f*cfac*wire}
Cw_e_x e_x vss {0.15f*cfac*wire}
Cw_e_y e_y vss {0.15f*cfac*wire}
Cw_a_p a_p vss {0.15f*cfac*wire}
Cw_e_n e_n vss {0.15f*cfac*wire}
Cw_a1m_x a1m_x vss {0.15f*cfac*wire}
Cw_a1m_y a1m_y vss {0.15f*cfac*wire}
Cw_a1s_x a1s_x vss {0.15f*cfac*wire}
Cw_a1s_y a1s_y vss {0.15f*cfac*wire}
Cw_a1o_x a1o_x vss {0.15f*cfac*wire}
Cw_e0m_x e0m_x vss {0.15f*cfac*wire}
Cw_e0m_y e0m_y vss {0.15f*cfac*wire}
Cw_e0s_x e0s_x vss {0.15f*cfac*wire}
Cw_e0s_y e0s_y vss {0.15f*cfac*wire}
Cw_e0o_x e0o_x vss {0.15f*cfac*wire}
Cw_a3m_x a3m_x vss {0.15f*cfac*wire}
Cw_a3m_y a3m_y vss {0.15f*cfac*wire}
Cw_a3o_x a3o_x vss {0.15f*cfac*wire}
Cw_e2m_x e2m_x vss {0.15f*cfac*wire}
Cw_e2m_y e2m_y vss {0.15f*cfac*wire}
Cw_e2o_x e2o_x vss {0.15f*cfac*wire}
.ends demux
