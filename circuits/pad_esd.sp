* Pad with ESD clamps
.subckt pad_esd pad core vdd vss
.param fp=27n sdl=36n

* pad
Cpad pad vss {150f*cfac}

* clamps, held off
Nesdn pad vss vss vss nmos_lvt nfin=240 asej={240*fp*sdl} adej={240*fp*sdl} psej={2*(240*fp+sdl)} pdej={2*(240*fp+sdl)} $ about 9 fF, as wide as the return loss budget allows with margin
Nesdp pad vdd vdd vdd pmos_lvt nfin=240 asej={240*fp*sdl} adej={240*fp*sdl} psej={2*(240*fp+sdl)} pdej={2*(240*fp+sdl)} $ same as the nmos clamp

* route to the core, 20 um
Rroute pad core {2*rfac}
Cw_core core vss {0.2f*20*cfac*wire} $ 20 um pad to termination
.ends pad_esd
