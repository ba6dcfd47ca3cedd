* Decoder XOR, static CMOS
.subckt xor_dec hi lo bit vdd vss
.param fp=27n sdl=36n

* Every device takes its junction areas from its fin count:
* area nfin*fp*sdl, perimeter 2*(nfin*fp+sdl).

* input inverters
Nhip hib hi vdd vdd pmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} $ fanout of three into the stacks
Nhin hib hi vss vss nmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} $ fanout of three into the stacks
Nlop lob lo vdd vdd pmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} $ fanout of three into the stacks
Nlon lob lo vss vss nmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} $ fanout of three into the stacks

* XNOR pull-up, xn high when the inputs agree
* The stacks drive only the output inverter, so the 20 um to the demux
* no longer sits on two series devices and their edges stay fast with wire.
Npu1 pu hib vdd vdd pmos_lvt nfin=6 asej={6*fp*sdl} adej={6*fp*sdl} psej={2*(6*fp+sdl)} pdej={2*(6*fp+sdl)} $ widened on hib and lob, which load no slicer, to speed the path from hi through hib
Npu2 xn lob pu vdd pmos_lvt nfin=6 asej={6*fp*sdl} adej={6*fp*sdl} psej={2*(6*fp+sdl)} pdej={2*(6*fp+sdl)} $ as Npu1
Npu3 pv hi vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ slicer q load as before
Npu4 xn lo pv vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ both low

* XNOR pull-down, xn low when exactly one input is high
Npd1 xn lo nu vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ lo and not hi, the zero level
Npd2 nu hib vss vss nmos_lvt nfin=6 asej={6*fp*sdl} adej={6*fp*sdl} psej={2*(6*fp+sdl)} pdej={2*(6*fp+sdl)} $ as Npu1
Npd3 xn hi nv vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ hi and not lo, never a valid level
Npd4 nv lob vss vss nmos_lvt nfin=6 asej={6*fp*sdl} adej={6*fp*sdl} psej={2*(6*fp+sdl)} pdej={2*(6*fp+sdl)} $ as Npu1

* output driver
Nop bit xn vdd vdd pmos_lvt nfin=8 asej={8*fp*sdl} adej={8*fp*sdl} psej={2*(8*fp+sdl)} pdej={2*(8*fp+sdl)} $ two demux inputs and 20 um, wider because the pmos is weaker
Non bit xn vss vss nmos_lvt nfin=6 asej={6*fp*sdl} adej={6*fp*sdl} psej={2*(6*fp+sdl)} pdej={2*(6*fp+sdl)} $ two demux inputs and 20 um

* local wire loads
Cw_hib hib vss {0.15f*cfac*wire}
Cw_lob lob vss {0.15f*cfac*wire}
Cw_pu pu vss {0.15f*cfac*wire}
Cw_pv pv vss {0.15f*cfac*wire}
Cw_nu nu vss {0.15f*cfac*wire}
Cw_nv nv vss {0.15f*cfac*wire}
Cw_xn xn vss {0.15f*cfac*wire}
.ends xor_dec
