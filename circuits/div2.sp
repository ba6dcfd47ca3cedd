* Divide by two, static master-slave

* C2MOS latch with a clocked keeper
* x follows ~d while en is high, y is its inverse. Every device takes its
* junction areas from its fin count: area nfin*fp*sdl, perimeter 2*(nfin*fp+sdl).
.subckt div2_latch d x y en enb vdd vss params: nin=3 nout=2
.param fp=27n sdl=36n
Nip1 ip d vdd vdd pmos_lvt nfin={nin} asej={nin*fp*sdl} adej={nin*fp*sdl} psej={2*(nin*fp+sdl)} pdej={2*(nin*fp+sdl)} ; set per latch
Nip2 x enb ip vdd pmos_lvt nfin={nin} asej={nin*fp*sdl} adej={nin*fp*sdl} psej={2*(nin*fp+sdl)} pdej={2*(nin*fp+sdl)} ; as Nip1
Nin2 x en in vss nmos_lvt nfin={nin} asej={nin*fp*sdl} adej={nin*fp*sdl} psej={2*(nin*fp+sdl)} pdej={2*(nin*fp+sdl)} ; as Nip1
Nin1 in d vss vss nmos_lvt nfin={nin} asej={nin*fp*sdl} adej={nin*fp*sdl} psej={2*(nin*fp+sdl)} pdej={2*(nin*fp+sdl)} ; as Nip1
Nyp y x vdd vdd pmos_lvt nfin={nout} asej={nout*fp*sdl} adej={nout*fp*sdl} psej={2*(nout*fp+sdl)} pdej={2*(nout*fp+sdl)} ; keeper and an output driver, set per latch
Nyn y x vss vss nmos_lvt nfin={nout} asej={nout*fp*sdl} adej={nout*fp*sdl} psej={2*(nout*fp+sdl)} pdej={2*(nout*fp+sdl)} ; as Nyp
Nkp1 kp y vdd vdd pmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; minimum keeper
Nkp2 x en kp vdd pmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; minimum keeper
Nkn2 x enb kn vss nmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; minimum keeper
Nkn1 kn y vss vss nmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} ; minimum keeper
Cw_ip ip vss {0.15f*cfac*wire}
Cw_in in vss {0.15f*cfac*wire}
Cw_kp kp vss {0.15f*cfac*wire}
Cw_kn kn vss {0.15f*cfac*wire}
.ends div2_latch

.subckt div2 clk clkb i ib q qb vdd vss
.param fp=27n sdl=36n

* sample the inverted slave while clk is low, pass it on while clk is high
Xmaster s mb m clkb clk vdd vss div2_latch nin=3 nout=2 ; drives the slave and the qb driver at 8 GHz, ss_cold
Xslave mb sn s clk clkb vdd vss div2_latch nin=3 nout=3 ; drives the master, the ib driver and, through s, the i driver

* drive each output one stage from a latch node
* The four drivers carry about 6 fF each of clock net and pins.
Nip i s vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} ; 6 fF at 4 GHz
Nin i s vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} ; 6 fF at 4 GHz
Nibp ib sn vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} ; 6 fF at 4 GHz
Nibn ib sn vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} ; 6 fF at 4 GHz
Nqp q m vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} ; 6 fF at 4 GHz
Nqn q m vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} ; 6 fF at 4 GHz
Nqbp qb mb vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} ; 6 fF at 4 GHz
Nqbn qb mb vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} ; 6 fF at 4 GHz

* local wire loads
Cw_mb mb vss {0.15f*cfac*wire}
Cw_m m vss {0.15f*cfac*wire}
Cw_sn sn vss {0.15f*cfac*wire}
Cw_s s vss {0.15f*cfac*wire}
.ends div2
