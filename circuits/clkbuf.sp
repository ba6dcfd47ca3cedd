* Sampling clock drivers
.subckt clkbuf in inb ck0 ck180 vdd vss
.param fp=27n sdl=36n

* first stage
Na0 m0 in vss vss nmos_lvt nfin=6 asej={6*fp*sdl} adej={6*fp*sdl} psej={2*(6*fp+sdl)} pdej={2*(6*fp+sdl)} $ fanout of four to the driver
Nb0 m0 in vdd vdd pmos_lvt nfin=6 asej={6*fp*sdl} adej={6*fp*sdl} psej={2*(6*fp+sdl)} pdej={2*(6*fp+sdl)}
Na1 m1 inb vss vss nmos_lvt nfin=6 asej={6*fp*sdl} adej={6*fp*sdl} psej={2*(6*fp+sdl)} pdej={2*(6*fp+sdl)}
Nb1 m1 inb vdd vdd pmos_lvt nfin=6 asej={6*fp*sdl} adej={6*fp*sdl} psej={2*(6*fp+sdl)} pdej={2*(6*fp+sdl)}

* cross-couple the two phases
Nc0 m1 m0 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ weak, trims skew between ck0 and ck180
Nd0 m1 m0 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nc1 m0 m1 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nd1 m0 m1 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}

* output drivers
Ne0 ck0 m0 vss vss nmos_lvt nfin=23 asej={23*fp*sdl} adej={23*fp*sdl} psej={2*(23*fp+sdl)} pdej={2*(23*fp+sdl)} $ 10-90 % edges within 15 ps into 14 fF of slicers, divider and wire
Nf0 ck0 m0 vdd vdd pmos_lvt nfin=28 asej={28*fp*sdl} adej={28*fp*sdl} psej={2*(28*fp+sdl)} pdej={2*(28*fp+sdl)} $ wider because the pmos is weaker
Ne1 ck180 m1 vss vss nmos_lvt nfin=23 asej={23*fp*sdl} adej={23*fp*sdl} psej={2*(23*fp+sdl)} pdej={2*(23*fp+sdl)}
Nf1 ck180 m1 vdd vdd pmos_lvt nfin=28 asej={28*fp*sdl} adej={28*fp*sdl} psej={2*(28*fp+sdl)} pdej={2*(28*fp+sdl)}

* local wire loads
Cw_m0 m0 vss {0.15f*cfac*wire}
Cw_m1 m1 vss {0.15f*cfac*wire}
.ends clkbuf
