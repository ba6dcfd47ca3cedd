* CML to CMOS converter
.subckt cml2cmos inp inn out outb vdd vss
.param fp=27n sdl=36n

* couple each leg onto its own self-biased inverter
Cp inp xp {20f*cfac}
Cn inn xn {20f*cfac}
Nap yp xp vss vss nmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} $ must overpower the 1-fin cross-coupled pair at ss_cold, or yp locks to every third edge
Nbp yp xp vdd vdd pmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)}
Nan yn xn vss vss nmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)}
Nbn yn xn vdd vdd pmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)}

* Hold each input at its own trip point, so the duty cycle follows the input crossings
* and not the CML common mode.
Rfp yp xp {20k*rfac}
Rfn yn xn {20k*rfac}

* tie the halves together
Ncp yn yp vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ weak, aligns edges without latching
Ndp yn yp vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)}
Ncn yp yn vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)}
Ndn yp yn vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)}

* restore the edges
Nep out yp vss vss nmos_lvt nfin=5 asej={5*fp*sdl} adej={5*fp*sdl} psej={2*(5*fp+sdl)} pdej={2*(5*fp+sdl)} $ drives the clkbuf input
Nfp out yp vdd vdd pmos_lvt nfin=5 asej={5*fp*sdl} adej={5*fp*sdl} psej={2*(5*fp+sdl)} pdej={2*(5*fp+sdl)}
Nen outb yn vss vss nmos_lvt nfin=5 asej={5*fp*sdl} adej={5*fp*sdl} psej={2*(5*fp+sdl)} pdej={2*(5*fp+sdl)}
Nfn outb yn vdd vdd pmos_lvt nfin=5 asej={5*fp*sdl} adej={5*fp*sdl} psej={2*(5*fp+sdl)} pdej={2*(5*fp+sdl)}

* local wire loads
Cw_xp xp vss {0.15f*cfac*wire}
Cw_xn xn vss {0.15f*cfac*wire}
Cw_yp yp vss {0.15f*cfac*wire}
Cw_yn yn vss {0.15f*cfac*wire}
.ends cml2cmos
