* Decoder XOR, static CMOS
.subckt xor_dec hi lo bit vdd vss
.param fp=27n sdl=36n

* input inverters
Nhip hib hi vdd vdd pmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} $ fanout of three into the stacks
Nhin hib hi vss vss nmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} $ fanout of three into the stacks
Nlop lob lo vdd vdd pmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} $ fanout of three into the stacks
Nlon lob lo vss vss nmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} $ fanout of three into the stacks

* pull-up, bit high when exactly one input is high
Npu1 pu hi vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ stack of two drives two demux inputs and 20 um
Npu2 bit lob pu vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ lo and not hi, the zero level
Npu3 pv hib vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches Npu1
Npu4 bit lo pv vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ hi and not lo, never a valid level

* pull-down, bit low when the inputs agree
Npd1 bit hi nu vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches the pull-up
Npd2 nu lo vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ both high
Npd3 bit hib nv vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches Npd1
Npd4 nv lob vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ both low

* local wire loads
Cw_hib hib vss {0.15f*cfac*wire}
Cw_lob lob vss {0.15f*cfac*wire}
Cw_pu pu vss {0.15f*cfac*wire}
Cw_pv pv vss {0.15f*cfac*wire}
Cw_nu nu vss {0.15f*cfac*wire}
Cw_nv nv vss {0.15f*cfac*wire}
.ends xor_dec
