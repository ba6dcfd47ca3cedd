* Slicer trim, a small pair on the tail
.subckt trim_dac t5 t4 t3 t2 t1 t0 a b s vdd vss
.param fp=27n sdl=36n
.param rbit=25.2Meg units=252 mid=0.72

* trim pair beside the input pair
* The pair shares the input devices' tail and sits near their gate voltage, so its input-referred gain is
* its fin ratio to one input device (0.3), and the trim's step is 0.3 x 2 vdd/units whatever gm does.
Ntra a ga s vss nmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} $ 0.3 of an input device, about 1.7 mV a code
Ntrb b gb s vss nmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} $ matches Ntra

* magnitude ladders, binary conductances from the bits into vp and from their complements into vn
* Every resistor stays connected to a level at vdd or at vss, so each node's conductance is the same at
* every code, and vp rises and vn falls exactly vdd/units a code from mid x vdd.
Rt4 t4 vp {rbit/16*rfac}
Rt3 t3 vp {rbit/8*rfac}
Rt2 t2 vp {rbit/4*rfac}
Rt1 t1 vp {rbit/2*rfac}
Rt0 t0 vp {rbit*rfac}
Rpu vdd vp {rbit/(mid*units)*rfac}
Rpd vp vss {rbit/(units*(1-mid) - 31)*rfac}
Rc4 c4 vn {rbit/16*rfac}
Rc3 c3 vn {rbit/8*rfac}
Rc2 c2 vn {rbit/4*rfac}
Rc1 c1 vn {rbit/2*rfac}
Rc0 c0 vn {rbit*rfac}
Rnu vdd vn {rbit/(mid*units - 31)*rfac}
Rnd vn vss {rbit/(units*(1-mid))*rfac}

* bit complements
Nc4p c4 t4 vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ static, drives 1.6 Mohm
Nc4n c4 t4 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ static, minimum
Nc3p c3 t3 vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nc3n c3 t3 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nc2p c2 t2 vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nc2n c2 t2 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nc1p c1 t1 vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nc1n c1 t1 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nc0p c0 t0 vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nc0n c0 t0 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum

* sign inverter
Nsignp t5b t5 vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ static, minimum
Nsignn t5b t5 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ static, minimum

* sign switches, a positive code (t5 low) puts vp on gb and vn on ga
* The gates sit near 0.5 V, where a pmos switch conducts and an nmos one is below threshold at ss_cold.
Nsbp gb t5 vp vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ carries no DC current, minimum
Nsan ga t5 vn vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nsap ga t5b vp vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum
Nsbn gb t5b vn vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ minimum

* gate decoupling
* The tail's fall couples into the pair's gates through Cgs. 1 fF holds that dip to a few mV, so the
* pair's gain does not rest on the gate nodes' wire and junction load.
Cga ga vss {1f*cfac}
Cgb gb vss {1f*cfac}

* gate keepers
* While the lane ramps vddc from 0 V every sign switch is off and the gates float, so the operating point
* at ss_cold failed. 1 Gohm against the ladders' 100 kohm moves both gates alike by 0.01%.
Rkga ga vss {1G*rfac}
Rkgb gb vss {1G*rfac}

* local wire loads
Cw_c4 c4 vss {0.15f*cfac*wire}
Cw_c3 c3 vss {0.15f*cfac*wire}
Cw_c2 c2 vss {0.15f*cfac*wire}
Cw_c1 c1 vss {0.15f*cfac*wire}
Cw_c0 c0 vss {0.15f*cfac*wire}
Cw_t5b t5b vss {0.15f*cfac*wire}
Cw_vp vp vss {0.15f*cfac*wire}
Cw_vn vn vss {0.15f*cfac*wire}
Cw_ga ga vss {0.15f*cfac*wire}
Cw_gb gb vss {0.15f*cfac*wire}
.ends trim_dac
