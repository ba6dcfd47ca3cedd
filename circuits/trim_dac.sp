* Slicer trim, switched capacitors and resistors
.subckt trim_dac t5 t4 t3 t2 t1 t0 a b vdd vss
.param fp=27n sdl=36n clsb=31a rlsb=1.37Meg

* Bit weights in units of the LSB. A larger bit acts more strongly for each unit because its idle line follows its node
* less, so the upper weights are cut below binary to keep the carries even.
.param w4=11.2 w3=6.4 w2=3.6 w1=1.96 w0=1

* sign inverter
Nsignp t5b t5 vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ static, minimum
Nsignn t5b t5 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ static, minimum

* sign select, np when t5 is low
Nselp np t5b vss vss nmos_lvt nfin=8 asej={8*fp*sdl} adej={8*fp*sdl} psej={2*(8*fp+sdl)} pdej={2*(8*fp+sdl)} $ sinks all ten lines of its sign
Nseln nn t5 vss vss nmos_lvt nfin=8 asej={8*fp*sdl} adej={8*fp*sdl} psej={2*(8*fp+sdl)} pdej={2*(8*fp+sdl)} $ matches Nselp

* capacitor line pull-ups
* An idle capacitor line sits at vdd and follows its node through the capacitor, which then adds only the line's own load.
Rca4 ca4 vdd {1Meg*rfac}
Rca3 ca3 vdd {1Meg*rfac}
Rca2 ca2 vdd {1Meg*rfac}
Rca1 ca1 vdd {1Meg*rfac}
Rca0 ca0 vdd {1Meg*rfac}
Rcb4 cb4 vdd {1Meg*rfac}
Rcb3 cb3 vdd {1Meg*rfac}
Rcb2 cb2 vdd {1Meg*rfac}
Rcb1 cb1 vdd {1Meg*rfac}
Rcb0 cb0 vdd {1Meg*rfac}

* positive sign, capacitors load a and resistors pull b
Nca4 ca4 t4 np vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ settles the largest capacitor within a picosecond
Nca3 ca3 t3 np vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nca2 ca2 t2 np vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nca1 ca1 t1 np vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nca0 ca0 t0 np vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nrb4 rb4 t4 np vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum, a few kohm against 110 kohm
Nrb3 rb3 t3 np vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nrb2 rb2 t2 np vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nrb1 rb1 t1 np vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nrb0 rb0 t0 np vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum

* negative sign, capacitors load b and resistors pull a
Ncb4 cb4 t4 nn vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ matches Nca4
Ncb3 cb3 t3 nn vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ncb2 cb2 t2 nn vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ncb1 cb1 t1 nn vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ncb0 cb0 t0 nn vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nra4 ra4 t4 nn vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ matches Nrb4
Nra3 ra3 t3 nn vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nra2 ra2 t2 nn vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nra1 ra1 t1 nn vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nra0 ra0 t0 nn vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum

* binary capacitors
Cca4 a ca4 {w4*clsb*cfac}
Cca3 a ca3 {w3*clsb*cfac}
Cca2 a ca2 {w2*clsb*cfac}
Cca1 a ca1 {w1*clsb*cfac}
Cca0 a ca0 {clsb*cfac}
Ccb4 b cb4 {w4*clsb*cfac}
Ccb3 b cb3 {w3*clsb*cfac}
Ccb2 b cb2 {w2*clsb*cfac}
Ccb1 b cb1 {w1*clsb*cfac}
Ccb0 b cb0 {clsb*cfac}

* binary resistors
Rrb4 b rb4 {rlsb/w4*rfac}
Rrb3 b rb3 {rlsb/w3*rfac}
Rrb2 b rb2 {rlsb/w2*rfac}
Rrb1 b rb1 {rlsb/w1*rfac}
Rrb0 b rb0 {rlsb*rfac}
Rra4 a ra4 {rlsb/w4*rfac}
Rra3 a ra3 {rlsb/w3*rfac}
Rra2 a ra2 {rlsb/w2*rfac}
Rra1 a ra1 {rlsb/w1*rfac}
Rra0 a ra0 {rlsb*rfac}

* local wire loads
Cw_t5b t5b vss {0.15f*cfac*wire}
Cw_np np vss {0.15f*cfac*wire}
Cw_nn nn vss {0.15f*cfac*wire}
Cw_ca4 ca4 vss {0.15f*cfac*wire}
Cw_ca3 ca3 vss {0.15f*cfac*wire}
Cw_ca2 ca2 vss {0.15f*cfac*wire}
Cw_ca1 ca1 vss {0.15f*cfac*wire}
Cw_ca0 ca0 vss {0.15f*cfac*wire}
Cw_cb4 cb4 vss {0.15f*cfac*wire}
Cw_cb3 cb3 vss {0.15f*cfac*wire}
Cw_cb2 cb2 vss {0.15f*cfac*wire}
Cw_cb1 cb1 vss {0.15f*cfac*wire}
Cw_cb0 cb0 vss {0.15f*cfac*wire}
Cw_ra4 ra4 vss {0.15f*cfac*wire}
Cw_ra3 ra3 vss {0.15f*cfac*wire}
Cw_ra2 ra2 vss {0.15f*cfac*wire}
Cw_ra1 ra1 vss {0.15f*cfac*wire}
Cw_ra0 ra0 vss {0.15f*cfac*wire}
Cw_rb4 rb4 vss {0.15f*cfac*wire}
Cw_rb3 rb3 vss {0.15f*cfac*wire}
Cw_rb2 rb2 vss {0.15f*cfac*wire}
Cw_rb1 rb1 vss {0.15f*cfac*wire}
Cw_rb0 rb0 vss {0.15f*cfac*wire}
.ends trim_dac
