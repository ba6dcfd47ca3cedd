* Lane bench supply, reference current and clocks

* supply and reference current
Vsupply vdd 0 {vdd}
Iref vdd iref 20u

* quadrature 8 GHz clocks, 50 ohm per side, 20 ps edges (25 ps full swing)
Vip sip 0 PULSE(0.30 0.60 0 25p 25p 37.5p 125p)
Vin sin 0 PULSE(0.60 0.30 0 25p 25p 37.5p 125p)
Vqp sqp 0 PULSE(0.30 0.60 31.25p 25p 25p 37.5p 125p)
Vqn sqn 0 PULSE(0.60 0.30 31.25p 25p 25p 37.5p 125p)
Rip sip ip 50
Rin sin in 50
Rqp sqp qp 50
Rqn sqn qn 50
