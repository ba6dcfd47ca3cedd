* StrongARM slicer with output latch
.subckt slicer clk inp inn refp refn t5 t4 t3 t2 t1 t0 q qb vdd vss
.param fp=27n sdl=36n

* tail
Ntail s clk vss vss nmos_lvt nfin=28 asej={28*fp*sdl} adej={28*fp*sdl} psej={2*(28*fp+sdl)} pdej={2*(28*fp+sdl)} $ fast integration at ss, about 2 fF on clk with the resets

* signal and reference pairs, a is discharged by inp and refn, b by refp and inn
Ninp a inp s vss nmos_lvt nfin=10 asej={10*fp*sdl} adej={10*fp*sdl} psej={2*(10*fp+sdl)} pdej={2*(10*fp+sdl)} $ gain for 5 mV at ss, about 1 fF at the pin
Nrefn a refn s vss nmos_lvt nfin=10 asej={10*fp*sdl} adej={10*fp*sdl} psej={2*(10*fp+sdl)} pdej={2*(10*fp+sdl)} $ matches Ninp so the threshold is refp - refn
Nrefp b refp s vss nmos_lvt nfin=10 asej={10*fp*sdl} adej={10*fp*sdl} psej={2*(10*fp+sdl)} pdej={2*(10*fp+sdl)} $ matches Ninp
Ninn b inn s vss nmos_lvt nfin=10 asej={10*fp*sdl} adej={10*fp*sdl} psej={2*(10*fp+sdl)} pdej={2*(10*fp+sdl)} $ matches Ninp

* cross-coupled pair
Nxa xa xb a vss nmos_lvt nfin=6 asej={6*fp*sdl} adej={6*fp*sdl} psej={2*(6*fp+sdl)} pdej={2*(6*fp+sdl)} $ larger pairs load xa more than they add gm
Nxb xb xa b vss nmos_lvt nfin=6 asej={6*fp*sdl} adej={6*fp*sdl} psej={2*(6*fp+sdl)} pdej={2*(6*fp+sdl)} $ matches Nxa
Npa xa xb vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ restores the losing side
Npb xb xa vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches Npa

* reset while clk is low
Nrxa xa clk vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ 2 fins left xa 40 mV low at ss, 125 C
Nrxb xb clk vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches Nrxa
Nra a clk vdd vdd pmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} $ clears a with the trim load within the low half
Nrb b clk vdd vdd pmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} $ matches Nra

* offset trim on a and b
Xtrim t5 t4 t3 t2 t1 t0 a b s vdd vss trim_dac

* output inverters, skewed high to catch the falling side early
Niap xan xa vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ rises fast into the 10-fin driver
Nian xan xa vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ weak, the same load on xa in every state
Nibp xbn xb vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ matches Niap
Nibn xbn xb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ matches Nian

* output drivers
* q is pulled up straight from xa and pulled down through xbn. A NAND latch here loaded xa and xb unequally with the held state and gave several mV of hysteresis.
Nqp q xa vdd vdd pmos_lvt nfin=10 asej={10*fp*sdl} adej={10*fp*sdl} psej={2*(10*fp+sdl)} pdej={2*(10*fp+sdl)} $ 6.5 fF load, rise matches the fall at ss
Nqn q xbn vss vss nmos_lvt nfin=10 asej={10*fp*sdl} adej={10*fp*sdl} psej={2*(10*fp+sdl)} pdej={2*(10*fp+sdl)} $ 6.5 fF load
Nqbp qb xb vdd vdd pmos_lvt nfin=10 asej={10*fp*sdl} adej={10*fp*sdl} psej={2*(10*fp+sdl)} pdej={2*(10*fp+sdl)} $ matches Nqp to keep xa and xb balanced
Nqbn qb xan vss vss nmos_lvt nfin=10 asej={10*fp*sdl} adej={10*fp*sdl} psej={2*(10*fp+sdl)} pdej={2*(10*fp+sdl)} $ matches Nqn

* keeper, holds q and qb through the reset half
Nkqp q qb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ weak, the drivers overpower it
Nkqn q qb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ weak
Nkqbp qb q vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ weak
Nkqbn qb q vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} $ weak

* local wire loads
Cw_s s vss {0.15f*cfac*wire}
Cw_a a vss {0.15f*cfac*wire}
Cw_b b vss {0.15f*cfac*wire}
Cw_xa xa vss {0.15f*cfac*wire}
Cw_xb xb vss {0.15f*cfac*wire}
Cw_xan xan vss {0.15f*cfac*wire}
Cw_xbn xbn vss {0.15f*cfac*wire}
.ends slicer
