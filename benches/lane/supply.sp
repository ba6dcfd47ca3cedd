* Lane bench supplies, reference current and clocks

* front-end supply and reference current
Vsupply vdd 0 {vdd}
Iref vdd iref 20u

* clocked-domain supply, ramped from 0 V over the first 100 ps
* The ramp gives the cross-coupled pairs and dynamic nodes a defined start, from all nodes at 0 V.
Vclock vclock 0 PWL(0 0 100p {vdd})
Rclock vclock vddc 0.1

* quadrature 8 GHz clocks, 20 ps edges (25 ps full swing)
* Behavioural trapezoids set no breakpoints. A PULSE source's corners are breakpoints, after each of which
* ngspice cuts the step to a tenth, and eight corners every 125 ps set most of the lane deck's time points.
.func phase_wrap(t) {t - 125p*floor(t/125p)}
.func trapezoid(t) {max(0, min(min(1, t/25p), (87.5p - t)/25p))}
Bphase_i phase_i 0 V = trapezoid(phase_wrap(time))
Bphase_q phase_q 0 V = trapezoid(phase_wrap(time - 31.25p))

* CML drivers on the clocked supply, 0.3 V swing below it, 50 ohm per side
* They ramp with vddc and sit near the interpolator's input bias, so its 30 fF input couplings start
* without the 0.45 V step that a fixed driver leaves on them, which takes nanoseconds to settle.
Bip sip 0 V = v(vclock)*(1 - {0.3/vdd}*(1 - v(phase_i)))
Bin sin 0 V = v(vclock)*(1 - {0.3/vdd}*v(phase_i))
Bqp sqp 0 V = v(vclock)*(1 - {0.3/vdd}*(1 - v(phase_q)))
Bqn sqn 0 V = v(vclock)*(1 - {0.3/vdd}*v(phase_q))
Rip sip ip 50
Rin sin in 50
Rqp sqp qp 50
Rqn sqn qn 50
