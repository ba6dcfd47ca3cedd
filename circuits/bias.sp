* Bias mirrors
.subckt bias iref ictle ipi vdd vss
.param fp=27n sdl=36n

* reference diode and sink
Nref iref iref vss vss nmos_lvt nfin=8 asej={8*fp*sdl} adej={8*fp*sdl} psej={2*(8*fp+sdl)} pdej={2*(8*fp+sdl)} $ 2.5 uA a fin, weak inversion
Nsink pgate iref vss vss nmos_lvt nfin=8 asej={8*fp*sdl} adej={8*fp*sdl} psej={2*(8*fp+sdl)} pdej={2*(8*fp+sdl)} $ 1:1 with Nref

* pmos mirror, 1:1 to each output
Npdiode pgate pgate vdd vdd pmos_lvt nfin=8 asej={8*fp*sdl} adej={8*fp*sdl} psej={2*(8*fp+sdl)} pdej={2*(8*fp+sdl)} $ 2.5 uA a fin
Nctle ictle pgate vdd vdd pmos_lvt nfin=8 asej={8*fp*sdl} adej={8*fp*sdl} psej={2*(8*fp+sdl)} pdej={2*(8*fp+sdl)} $ 1:1 to the CTLE
Npi ipi pgate vdd vdd pmos_lvt nfin=8 asej={8*fp*sdl} adej={8*fp*sdl} psej={2*(8*fp+sdl)} pdej={2*(8*fp+sdl)} $ 1:1 to the interpolator

Cw_pgate pgate vss {0.15f*cfac*wire}
.ends bias
