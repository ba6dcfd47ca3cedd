* Decision bench, capture flop probe

* supply ramped from 0 V for a defined start
Vddc vddc 0 pwl(0 0 100p {vdd})

* sampling clock at the slicers, 50 ohm and 15 ps edges, started after the supply
* Behavioural trapezoids set no breakpoints, which saves a fifth of the walk's time points.
* The search decks keep pulse sources, because there a changed time grid moves a threshold.
Bck0 ck0_drv 0 v={vdd}*(time >= 300p ? max(0, min(1, min(time - 300p - 125p*floor((time - 300p)/125p),
+ 77.5p - (time - 300p - 125p*floor((time - 300p)/125p)))/15p)) : 0)
Bck180 ck180_drv 0 v={vdd}*(time >= 362.5p ? max(0, min(1, min(time - 362.5p - 125p*floor((time - 362.5p)/125p),
+ 77.5p - (time - 362.5p - 125p*floor((time - 362.5p)/125p)))/15p)) : 0)
Rck0 ck0_drv ck0 50
Rck180 ck180_drv ck180 50
Cck0 ck0 0 {6f + 0.2f*30*cfac*wire} $ three slicer clock pins and the 30 um spine
Cck180 ck180 0 {6f + 0.2f*30*cfac*wire} $ three slicer clock pins and the 30 um spine
.include dividers.sp

* probe demux on the first divider, with its phase's word clock
Xck2 clk2g clk2d clk2db vddc 0 phase_clk2
Xprobe q4b q4 clk2d clk2db d p3 p2 p1 p0 vddc 0 demux
Cw_clk2d clk2d 0 {0.2f*20*cfac*wire} $ 20 um
Cw_clk2db clk2db 0 {0.2f*20*cfac*wire} $ 20 um
Cq3 p3 0 {0.2f*40*cfac*wire + 1f} $ 40 um
Cq2 p2 0 {0.2f*40*cfac*wire + 1f} $ 40 um
Cq1 p1 0 {0.2f*40*cfac*wire + 1f} $ 40 um
Cq0 p0 0 {0.2f*40*cfac*wire + 1f} $ 40 um

* the other five demuxes and the other word clock as their clock pins
.subckt pin_load in vdd
Np out in vdd vdd pmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} $ demux or word clock inverter
Nn out in 0 0 nmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} $ demux or word clock inverter
Cw_out out 0 {0.15f*cfac*wire}
.ends
Xq4b0 q4b vddc pin_load
Xq4b1 q4b vddc pin_load
Xq40 q4 vddc pin_load
Xq41 q4 vddc pin_load
Xi40 i4 vddc pin_load
Xi41 i4 vddc pin_load
Xi42 i4 vddc pin_load
Xi4b0 i4b vddc pin_load
Xi4b1 i4b vddc pin_load
Xi4b2 i4b vddc pin_load
Xclk2g0 clk2g vddc pin_load

* data toggles through 200 ohm and a 20 um wire, as from the decoder
Rd d_drv d 200
Cw_d d 0 {0.2f*20*cfac*wire} $ 20 um
