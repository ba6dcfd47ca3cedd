* Clock path with its loads, for the interpolator curve

* front-end supply and reference current
Vsupply vdd 0 {vdd}
Iref vdd iref 20u

* clocked-domain supply, ramped from 0 V over the first 100 ps as in the lane
* The ramp starts the cross-coupled pairs and dynamic nodes from all nodes at 0 V, with no shunts.
Vclock vclock 0 PWL(0 0 100p {vdd})
Rclock vclock vddc 0.1

* quadrature 8 GHz clocks, 20 ps edges (25 ps full swing)
Vphase_i phase_i 0 PULSE(0 1 0 25p 25p 37.5p 125p)
Vphase_q phase_q 0 PULSE(0 1 31.25p 25p 25p 37.5p 125p)

* CML drivers on the clocked supply, 0.3 V swing below it, 50 ohm per side
Bip sip 0 V = v(vclock)*(1 - {0.3/vdd}*(1 - v(phase_i)))
Bin sin 0 V = v(vclock)*(1 - {0.3/vdd}*v(phase_i))
Bqp sqp 0 V = v(vclock)*(1 - {0.3/vdd}*(1 - v(phase_q)))
Bqn sqn 0 V = v(vclock)*(1 - {0.3/vdd}*v(phase_q))
Rip sip ip 50
Rin sin in 50
Rqp sqp qp 50
Rqn sqn qn 50

* bias on vdd, interpolator, converter and clock buffer on vddc, as in the lane top
Xbias iref ictle ipi vdd 0 bias
Ripi_ctle ictle 0 10k
Xpi ip in qp qn c5 c4 c3 c2 c1 c0 ipi pip pin vddc 0 pi
Xcml pip pin cko ckob vddc 0 cml2cmos
Xckbuf cko ckob ck0 ck180 vddc 0 clkbuf
Cw_pip pip 0 {0.2f*10*cfac*wire}
Cw_pin pin 0 {0.2f*10*cfac*wire}
Cw_ck0 ck0 0 {0.2f*30*cfac*wire}
Cw_ck180 ck180 0 {0.2f*30*cfac*wire}

* clock loads, three slicers on each phase and the first divider as one capacitor a phase
* 5.5 fF puts every ck0 and ck180 crossing within 0.08 ps of the deck with the six slicers and the
* divider (codes 0 to 4 at tt) for half the run time.
Cl0 ck0 0 {5.5f*cfac}
Cl1 ck180 0 {5.5f*cfac}

.option klu
