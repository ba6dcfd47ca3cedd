* Divide by two, static master-slave
.subckt div2 clk clkb i ib q qb vdd vss
.param fp=27n sdl=36n

* sample the inverted slave into the master while clk is low
Nmip1 mi_p s vdd vdd pmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; drives the qb driver at 8 GHz, ss_cold
Nmip2 mb clk mi_p vdd pmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; drives the qb driver at 8 GHz, ss_cold
Nmin2 mb clkb mi_n vss nmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; drives the qb driver at 8 GHz, ss_cold
Nmin1 mi_n s vss vss nmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; drives the qb driver at 8 GHz, ss_cold
Nmvp m mb vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} ; keeper and the q driver
Nmvn m mb vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} ; keeper and the q driver
Nmkp1 mk_p m vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nmkp2 mb clkb mk_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nmkn2 mb clk mk_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nmkn1 mk_n m vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper

* pass the master to the slave while clk is high
Nsip1 si_p mb vdd vdd pmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; drives the ib driver at 8 GHz, ss_cold
Nsip2 sn clkb si_p vdd pmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; drives the ib driver at 8 GHz, ss_cold
Nsin2 sn clk si_n vss nmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; drives the ib driver at 8 GHz, ss_cold
Nsin1 si_n mb vss vss nmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; drives the ib driver at 8 GHz, ss_cold
Nsvp s sn vdd vdd pmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; master input, keeper and the i driver
Nsvn s sn vss vss nmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; master input, keeper and the i driver
Nskp1 sk_p s vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nskp2 sn clk sk_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nskn2 sn clkb sk_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nskn1 sk_n s vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper

* drive each output one stage from a latch node
Nip i s vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} ; about 6 fF of clock net and pins
Nin i s vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} ; about 6 fF of clock net and pins
Nibp ib sn vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} ; about 6 fF of clock net and pins
Nibn ib sn vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} ; about 6 fF of clock net and pins
Nqp q m vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} ; about 6 fF of clock net and pins
Nqn q m vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} ; about 6 fF of clock net and pins
Nqbp qb mb vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} ; about 6 fF of clock net and pins
Nqbn qb mb vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} ; about 6 fF of clock net and pins

* load every local net
Cw_mb mb vss {0.15f*cfac*wire}
Cw_m m vss {0.15f*cfac*wire}
Cw_sn sn vss {0.15f*cfac*wire}
Cw_s s vss {0.15f*cfac*wire}
Cw_mi_p mi_p vss {0.15f*cfac*wire}
Cw_mi_n mi_n vss {0.15f*cfac*wire}
Cw_mk_p mk_p vss {0.15f*cfac*wire}
Cw_mk_n mk_n vss {0.15f*cfac*wire}
Cw_si_p si_p vss {0.15f*cfac*wire}
Cw_si_n si_n vss {0.15f*cfac*wire}
Cw_sk_p sk_p vss {0.15f*cfac*wire}
Cw_sk_n sk_n vss {0.15f*cfac*wire}
.ends div2
