* Decision bench, clock buffer, dividers, threshold DAC and slicer input

* front on a steady supply, the clocked domain ramped from 0 V for a defined start
Vdd vdd 0 {vdd}
Vddc vddc 0 pwl(0 0 100p {vdd})

* clock buffer input as from the converter, 50 ohm and 15 ps edges
Vcko cko_drv 0 pulse(0 {vdd} 300p 15p 15p 47.5p 125p)
Vckob ckob_drv 0 pulse(0 {vdd} 362.5p 15p 15p 47.5p 125p)
Rcko cko_drv cko 50
Rckob ckob_drv ckob 50
Cw_cko cko 0 {0.15f*cfac*wire}
Cw_ckob ckob 0 {0.15f*cfac*wire}
Xckbuf cko ckob ck0 ck180 vddc 0 clkbuf
Cw_ck0 ck0 0 {0.2f*30*cfac*wire} $ 30 um
Cw_ck180 ck180 0 {0.2f*30*cfac*wire} $ 30 um
.include dividers.sp

* thresholds, D = 25 and E = 50
Vd5 d5 0 0
Vd4 d4 0 {vdd}
Vd3 d3 0 {vdd}
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 {vdd}
Ve6 e6 0 0
Ve5 e5 0 {vdd}
Ve4 e4 0 {vdd}
Ve3 e3 0 0
Ve2 e2 0 0
Ve1 e1 0 {vdd}
Ve0 e0 0 0

* DAC bias as the CTLE's, a 20 uA reference into a 4-fin diode
Iref vdd ictle 20u
Nref ictle ictle 0 0 nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ CTLE tail mirror reference
Cw_ictle ictle 0 {0.15f*cfac*wire}

* the DAC senses the slicer inputs for its common mode
Xdac d5 d4 d3 d2 d1 d0 e6 e5 e4 e3 e2 e1 e0 vdp vdn vep ven outp outn ictle vdd 0 thr_dac
Cw_vdp vdp 0 {0.2f*50*cfac*wire} $ 50 um
Cw_vdn vdn 0 {0.2f*50*cfac*wire} $ 50 um
Cw_vep vep 0 {0.2f*50*cfac*wire} $ 50 um
Cw_ven ven 0 {0.2f*50*cfac*wire} $ 50 um

* slicer input from the CTLE's 444 ohm loads and 40 um of wire
Routp outp_drv outp {444*rfac}
Routn outn_drv outn {444*rfac}
Cw_outp outp 0 {0.2f*40*cfac*wire} $ 40 um
Cw_outn outn 0 {0.2f*40*cfac*wire} $ 40 um
