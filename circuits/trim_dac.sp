* Slicer trim, switched capacitors and resistors
.subckt trim_dac t5 t4 t3 t2 t1 t0 a b vdd vss
.param fp=27n sdl=36n rlsb=1.68Meg

* sign inverter
Nsignp t5b t5 vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ static, minimum
Nsignn t5b t5 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ static, minimum

* capacitor line gates, the positive set when t5 is low
* Each capacitor switch takes its bit only while its sign is selected and is held off otherwise. Lines that shared
* a select node floated as one group behind it when their sign was idle, and the running clock pumped that group,
* so the idle node's load depended on the code and on how long the clock had run.
Ngpn4 gp4 t5b t4 vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ static, minimum
Ngpp4 gp4 t5 t4 vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ passes the bit whole
Ngpo4 gp4 t5 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ holds the idle sign's gate low
Ngpn3 gp3 t5b t3 vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ngpp3 gp3 t5 t3 vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ngpo3 gp3 t5 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ngpn2 gp2 t5b t2 vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ngpp2 gp2 t5 t2 vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ngpo2 gp2 t5 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ngpn1 gp1 t5b t1 vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ngpp1 gp1 t5 t1 vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ngpo1 gp1 t5 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ngpn0 gp0 t5b t0 vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ngpp0 gp0 t5 t0 vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ngpo0 gp0 t5 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ngnn4 gn4 t5 t4 vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ matches Ngpn4
Ngnp4 gn4 t5b t4 vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ matches Ngpp4
Ngno4 gn4 t5b vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ matches Ngpo4
Ngnn3 gn3 t5 t3 vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ngnp3 gn3 t5b t3 vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ngno3 gn3 t5b vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ngnn2 gn2 t5 t2 vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ngnp2 gn2 t5b t2 vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ngno2 gn2 t5b vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ngnn1 gn1 t5 t1 vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ngnp1 gn1 t5b t1 vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ngno1 gn1 t5b vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ngnn0 gn0 t5 t0 vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ngnp0 gn0 t5b t0 vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ngno0 gn0 t5b vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum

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
Nca4 ca4 gp4 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ settles the largest capacitor within a picosecond
Nca3 ca3 gp3 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nca2 ca2 gp2 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nca1 ca1 gp1 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nca0 ca0 gp0 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nrb4 rb4 t4 sb4 vss nmos_lvt nfin=8 asej={8*fp*sdl} adej={8*fp*sdl} psej={2*(8*fp+sdl)} pdej={2*(8*fp+sdl)} $ on-resistance 1% of the resistor in each bit, so the bits stay binary
Nrb3 rb3 t3 sb3 vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ half of the bit above
Nrb2 rb2 t2 sb2 vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ half of the bit above
Nrb1 rb1 t1 sb1 vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum, 1% of its resistor
Nrb0 rb0 t0 sb0 vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum

* negative sign, capacitors load b and resistors pull a
Ncb4 cb4 gn4 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ matches Nca4
Ncb3 cb3 gn3 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ncb2 cb2 gn2 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ncb1 cb1 gn1 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Ncb0 cb0 gn0 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nra4 ra4 t4 sa4 vss nmos_lvt nfin=8 asej={8*fp*sdl} adej={8*fp*sdl} psej={2*(8*fp+sdl)} pdej={2*(8*fp+sdl)} $ matches Nrb4
Nra3 ra3 t3 sa3 vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ half of the bit above
Nra2 ra2 t2 sa2 vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ half of the bit above
Nra1 ra1 t1 sa1 vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum, 1% of its resistor
Nra0 ra0 t0 sa0 vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum

* resistor line sign switches
Nsb4 sb4 t5b vss vss nmos_lvt nfin=8 asej={8*fp*sdl} adej={8*fp*sdl} psej={2*(8*fp+sdl)} pdej={2*(8*fp+sdl)} $ in series with the bit switch, sized like it
Nsb3 sb3 t5b vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ half of the bit above
Nsb2 sb2 t5b vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ half of the bit above
Nsb1 sb1 t5b vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum, 1% of its resistor
Nsb0 sb0 t5b vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nsa4 sa4 t5 vss vss nmos_lvt nfin=8 asej={8*fp*sdl} adej={8*fp*sdl} psej={2*(8*fp+sdl)} pdej={2*(8*fp+sdl)} $ matches Nsb4
Nsa3 sa3 t5 vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ half of the bit above
Nsa2 sa2 t5 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ half of the bit above
Nsa1 sa1 t5 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum, 1% of its resistor
Nsa0 sa0 t5 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum

* sign node keepers
* An idle sign node touches only switches that are off, so the operating point at ss_cold failed without a DC path. 1 Gohm leaks 0.2% of the LSB current.
Rksb4 sb4 vss {1G*rfac}
Rksb3 sb3 vss {1G*rfac}
Rksb2 sb2 vss {1G*rfac}
Rksb1 sb1 vss {1G*rfac}
Rksb0 sb0 vss {1G*rfac}
Rksa4 sa4 vss {1G*rfac}
Rksa3 sa3 vss {1G*rfac}
Rksa2 sa2 vss {1G*rfac}
Rksa1 sa1 vss {1G*rfac}
Rksa0 sa0 vss {1G*rfac}

* capacitors, binary in their switched part
* An idle capacitor sits in series with its line's load of about 0.17 fF, so each is sized for
* C^2/(C + 0.17 fF) = 14 aF x 2^k rather than for C itself.
Cca4 a ca4 {337a*cfac}
Cca3 a ca3 {205a*cfac}
Cca2 a ca2 {130a*cfac}
Cca1 a ca1 {84a*cfac}
Cca0 a ca0 {57a*cfac}
Ccb4 b cb4 {337a*cfac}
Ccb3 b cb3 {205a*cfac}
Ccb2 b cb2 {130a*cfac}
Ccb1 b cb1 {84a*cfac}
Ccb0 b cb0 {57a*cfac}

* resistors, binary but for the upper three bits
* Idle lines of the small bits follow their node slowly and draw part of the bit's current, so bits 2 to 4
* are cut by 2, 2 and 5% to keep the carries even at ss and ff.
Rrb4 b rb4 {rlsb/15.2*rfac}
Rrb3 b rb3 {rlsb/7.85*rfac}
Rrb2 b rb2 {rlsb/3.92*rfac}
Rrb1 b rb1 {rlsb/2*rfac}
Rrb0 b rb0 {rlsb*rfac}
Rra4 a ra4 {rlsb/15.2*rfac}
Rra3 a ra3 {rlsb/7.85*rfac}
Rra2 a ra2 {rlsb/3.92*rfac}
Rra1 a ra1 {rlsb/2*rfac}
Rra0 a ra0 {rlsb*rfac}

* local wire loads
Cw_t5b t5b vss {0.15f*cfac*wire}
Cw_gp4 gp4 vss {0.15f*cfac*wire}
Cw_gp3 gp3 vss {0.15f*cfac*wire}
Cw_gp2 gp2 vss {0.15f*cfac*wire}
Cw_gp1 gp1 vss {0.15f*cfac*wire}
Cw_gp0 gp0 vss {0.15f*cfac*wire}
Cw_gn4 gn4 vss {0.15f*cfac*wire}
Cw_gn3 gn3 vss {0.15f*cfac*wire}
Cw_gn2 gn2 vss {0.15f*cfac*wire}
Cw_gn1 gn1 vss {0.15f*cfac*wire}
Cw_gn0 gn0 vss {0.15f*cfac*wire}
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
Cw_sb4 sb4 vss {0.15f*cfac*wire}
Cw_sb3 sb3 vss {0.15f*cfac*wire}
Cw_sb2 sb2 vss {0.15f*cfac*wire}
Cw_sb1 sb1 vss {0.15f*cfac*wire}
Cw_sb0 sb0 vss {0.15f*cfac*wire}
Cw_sa4 sa4 vss {0.15f*cfac*wire}
Cw_sa3 sa3 vss {0.15f*cfac*wire}
Cw_sa2 sa2 vss {0.15f*cfac*wire}
Cw_sa1 sa1 vss {0.15f*cfac*wire}
Cw_sa0 sa0 vss {0.15f*cfac*wire}
.ends trim_dac
