* Phase interpolator, 64 codes

* Every device takes its junction areas from its fin count:
* area nfin*fp*sdl, perimeter 2*(nfin*fp+sdl).

* Weight unit, a 20 uA source steered to the I or the Q tail
.subckt pi_unit ti tq sel selb ibias vss
.param fp=27n sdl=36n
Nui ti selb u vss nmos_lvt nfin=6 asej={6*fp*sdl} adej={6*fp*sdl} psej={2*(6*fp+sdl)} pdej={2*(6*fp+sdl)} $ small drop keeps the unit source out of triode
Nuq tq sel u vss nmos_lvt nfin=6 asej={6*fp*sdl} adej={6*fp*sdl} psej={2*(6*fp+sdl)} pdej={2*(6*fp+sdl)} $ small drop keeps the unit source out of triode
Nus u ibias vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ 20 uA unit
Cw_u u vss {0.15f*cfac*wire}
.ends pi_unit

* Dynamic C2MOS flop with a complement output
* The master drives while clk is low and the slave while clk is high. Both
* nodes are refreshed every 125 ps.
.subckt pi_flop d q qb clk clkb vdd vss params: nm=1 nq=1 nqb=1
.param fp=27n sdl=36n
Nmp1 mp d vdd vdd pmos_lvt nfin={nm} asej={nm*fp*sdl} adej={nm*fp*sdl} psej={2*(nm*fp+sdl)} pdej={2*(nm*fp+sdl)} $ set per flop by its setup time
Nmp2 m clk mp vdd pmos_lvt nfin={nm} asej={nm*fp*sdl} adej={nm*fp*sdl} psej={2*(nm*fp+sdl)} pdej={2*(nm*fp+sdl)} $ as Nmp1
Nmn2 m clkb mn vss nmos_lvt nfin={nm} asej={nm*fp*sdl} adej={nm*fp*sdl} psej={2*(nm*fp+sdl)} pdej={2*(nm*fp+sdl)} $ as Nmp1
Nmn1 mn d vss vss nmos_lvt nfin={nm} asej={nm*fp*sdl} adej={nm*fp*sdl} psej={2*(nm*fp+sdl)} pdej={2*(nm*fp+sdl)} $ as Nmp1
Nsp1 sp m vdd vdd pmos_lvt nfin={nq} asej={nq*fp*sdl} adej={nq*fp*sdl} psej={2*(nq*fp+sdl)} pdej={2*(nq*fp+sdl)} $ set per flop by its load
Nsp2 q clkb sp vdd pmos_lvt nfin={nq} asej={nq*fp*sdl} adej={nq*fp*sdl} psej={2*(nq*fp+sdl)} pdej={2*(nq*fp+sdl)} $ as Nsp1
Nsn2 q clk sn vss nmos_lvt nfin={nq} asej={nq*fp*sdl} adej={nq*fp*sdl} psej={2*(nq*fp+sdl)} pdej={2*(nq*fp+sdl)} $ as Nsp1
Nsn1 sn m vss vss nmos_lvt nfin={nq} asej={nq*fp*sdl} adej={nq*fp*sdl} psej={2*(nq*fp+sdl)} pdej={2*(nq*fp+sdl)} $ as Nsp1
Ncp qb q vdd vdd pmos_lvt nfin={nqb} asej={nqb*fp*sdl} adej={nqb*fp*sdl} psej={2*(nqb*fp+sdl)} pdej={2*(nqb*fp+sdl)} $ set per flop by its load
Ncn qb q vss vss nmos_lvt nfin={nqb} asej={nqb*fp*sdl} adej={nqb*fp*sdl} psej={2*(nqb*fp+sdl)} pdej={2*(nqb*fp+sdl)} $ as Ncp
Cw_mp mp vss {0.15f*cfac*wire}
Cw_mn mn vss {0.15f*cfac*wire}
Cw_m m vss {0.15f*cfac*wire}
Cw_sp sp vss {0.15f*cfac*wire}
Cw_sn sn vss {0.15f*cfac*wire}
.ends pi_flop

.subckt pi ip in qp qn c5 c4 c3 c2 c1 c0 ibias outp outn vdd vss
.param fp=27n sdl=36n

* mirror the reference
Nref ibias ibias vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ 5 uA a fin keeps every source near 0.31 V
Cref ibias vss {100f*cfac} $ absorbs the kick when a unit switches

* shift the clock inputs to 0.55 V
Rba vdd vin {15k*rfac}
Rbb vin vss {55k*rfac}
Caip ip aip {30f*cfac}
Raip aip vin {10k*rfac}
Cain in ain {30f*cfac}
Rain ain vin {10k*rfac}
Caqp qp aqp {30f*cfac}
Raqp aqp vin {10k*rfac}
Caqn qn aqn {30f*cfac}
Raqn aqn vin {10k*rfac}

* buffer I with sign select
Rbip vdd bip {1500*rfac}
Rbin vdd bin {1500*rfac}
Nbi1 bip ain tai vss nmos_lvt nfin=12 asej={12*fp*sdl} adej={12*fp*sdl} psej={2*(12*fp+sdl)} pdej={2*(12*fp+sdl)} $ switches fully on the 0.3 V input swing
Nbi2 bin aip tai vss nmos_lvt nfin=12 asej={12*fp*sdl} adej={12*fp*sdl} psej={2*(12*fp+sdl)} pdej={2*(12*fp+sdl)} $ matches Nbi1
Nbi3 bin ain tbi vss nmos_lvt nfin=12 asej={12*fp*sdl} adej={12*fp*sdl} psej={2*(12*fp+sdl)} pdej={2*(12*fp+sdl)} $ crossed pair for the inverted sign
Nbi4 bip aip tbi vss nmos_lvt nfin=12 asej={12*fp*sdl} adej={12*fp*sdl} psej={2*(12*fp+sdl)} pdej={2*(12*fp+sdl)} $ matches Nbi3
Nbi5 tai invib tci vss nmos_lvt nfin=8 asej={8*fp*sdl} adej={8*fp*sdl} psej={2*(8*fp+sdl)} pdej={2*(8*fp+sdl)} $ full gate drive, small drop
Nbi6 tbi invi tci vss nmos_lvt nfin=8 asej={8*fp*sdl} adej={8*fp*sdl} psej={2*(8*fp+sdl)} pdej={2*(8*fp+sdl)} $ full gate drive, small drop
Nbi7 tci ibias vss vss nmos_lvt nfin=32 asej={32*fp*sdl} adej={32*fp*sdl} psej={2*(32*fp+sdl)} pdej={2*(32*fp+sdl)} $ 160 uA tail

* Hold the idle tail at the supply so its pair stays off. Left floating, it
* charges through leakage for nanoseconds and its junctions pull the phase.
Nbi8 tai invib vdd vdd pmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} $ only outruns leakage, least load on the tail
Nbi9 tbi invi vdd vdd pmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} $ only outruns leakage, least load on the tail

* buffer Q with sign select
Rbqp vdd bqp {1500*rfac}
Rbqn vdd bqn {1500*rfac}
Nbq1 bqp aqn taq vss nmos_lvt nfin=12 asej={12*fp*sdl} adej={12*fp*sdl} psej={2*(12*fp+sdl)} pdej={2*(12*fp+sdl)} $ switches fully on the 0.3 V input swing
Nbq2 bqn aqp taq vss nmos_lvt nfin=12 asej={12*fp*sdl} adej={12*fp*sdl} psej={2*(12*fp+sdl)} pdej={2*(12*fp+sdl)} $ matches Nbq1
Nbq3 bqn aqn tbq vss nmos_lvt nfin=12 asej={12*fp*sdl} adej={12*fp*sdl} psej={2*(12*fp+sdl)} pdej={2*(12*fp+sdl)} $ crossed pair for the inverted sign
Nbq4 bqp aqp tbq vss nmos_lvt nfin=12 asej={12*fp*sdl} adej={12*fp*sdl} psej={2*(12*fp+sdl)} pdej={2*(12*fp+sdl)} $ matches Nbq3
Nbq5 taq invqb tcq vss nmos_lvt nfin=8 asej={8*fp*sdl} adej={8*fp*sdl} psej={2*(8*fp+sdl)} pdej={2*(8*fp+sdl)} $ full gate drive, small drop
Nbq6 tbq invq tcq vss nmos_lvt nfin=8 asej={8*fp*sdl} adej={8*fp*sdl} psej={2*(8*fp+sdl)} pdej={2*(8*fp+sdl)} $ full gate drive, small drop
Nbq7 tcq ibias vss vss nmos_lvt nfin=32 asej={32*fp*sdl} adej={32*fp*sdl} psej={2*(32*fp+sdl)} pdej={2*(32*fp+sdl)} $ 160 uA tail
Nbq8 taq invqb vdd vdd pmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} $ idle tail hold, as Nbi8
Nbq9 tbq invq vdd vdd pmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} $ idle tail hold, as Nbi9

* mix the two axes
Rop vdd outp {800*rfac}
Ron vdd outn {800*rfac}
Cop outp vss {20f*cfac} $ output pole near 25 ps smooths the mix
Con outn vss {20f*cfac}
Nmi1 outn bip ti vss nmos_lvt nfin=16 asej={16*fp*sdl} adej={16*fp*sdl} psej={2*(16*fp+sdl)} pdej={2*(16*fp+sdl)} $ up to 320 uA at 20 uA a fin
Nmi2 outp bin ti vss nmos_lvt nfin=16 asej={16*fp*sdl} adej={16*fp*sdl} psej={2*(16*fp+sdl)} pdej={2*(16*fp+sdl)} $ matches Nmi1
Nmq1 outn bqp tq vss nmos_lvt nfin=16 asej={16*fp*sdl} adej={16*fp*sdl} psej={2*(16*fp+sdl)} pdej={2*(16*fp+sdl)} $ up to 320 uA at 20 uA a fin
Nmq2 outp bqn tq vss nmos_lvt nfin=16 asej={16*fp*sdl} adej={16*fp*sdl} psej={2*(16*fp+sdl)} pdej={2*(16*fp+sdl)} $ matches Nmq1

* steer the sixteen weight units
Xu1 ti tq sel1 sel1b ibias vss pi_unit
Xu2 ti tq sel2 sel2b ibias vss pi_unit
Xu3 ti tq sel3 sel3b ibias vss pi_unit
Xu4 ti tq sel4 sel4b ibias vss pi_unit
Xu5 ti tq sel5 sel5b ibias vss pi_unit
Xu6 ti tq sel6 sel6b ibias vss pi_unit
Xu7 ti tq sel7 sel7b ibias vss pi_unit
Xu8 ti tq sel8 sel8b ibias vss pi_unit
Xu9 ti tq sel9 sel9b ibias vss pi_unit
Xu10 ti tq sel10 sel10b ibias vss pi_unit
Xu11 ti tq sel11 sel11b ibias vss pi_unit
Xu12 ti tq sel12 sel12b ibias vss pi_unit
Xu13 ti tq sel13 sel13b ibias vss pi_unit
Xu14 ti tq sel14 sel14b ibias vss pi_unit
Xu15 ti tq sel15 sel15b ibias vss pi_unit
Xu16 ti tq sel16 sel16b ibias vss pi_unit

* derive the retiming clock from the output
Ccp outp rxp {10f*cfac}
Ccn outn rxn {10f*cfac} $ dummy side keeps the outputs balanced
Nrcpn ryp rxp vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ self-biased at its trip point
Nrcpp ryp rxp vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ self-biased at its trip point
Rfp ryp rxp {20k*rfac}
Nrcnn ryn rxn vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ dummy, matches Nrcpn
Nrcnp ryn rxn vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ dummy, matches Nrcpp
Rfn ryn rxn {20k*rfac}

* Delay the clock so that the controls switch between output crossings.
* Each flop's master stops on clkb falling and its slave opens on clk rising,
* so the inverter from clkb to clk adds to every setup time. Both drivers are
* sized near fanout four to keep that skew and the edges short when the
* clock wires are longer than estimated.
Nrk1n rk1 ryp vss vss nmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} $ delay stage
Nrk1p rk1 ryp vdd vdd pmos_lvt nfin=1 asej={fp*sdl} adej={fp*sdl} psej={2*(fp+sdl)} pdej={2*(fp+sdl)} $ delay stage
Nrk2n rk2 rk1 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ fanout of six into rk3
Nrk2p rk2 rk1 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ fanout of six into rk3

* Pull rk2 up, so clk rests low at DC and every master follows its input.
* ryp rests at its own trip point, and rk1 and rk2 at theirs, so without the
* pull leakage sets the level of clk and the operating point fails at some
* corners. The pull draws at most 8 uA and does not move the steps.
Rrk2 vdd rk2 {100k*rfac} $ lifts rk2 about 0.17 V at DC, which settles rk3 and clk
Nrk3n rk3 rk2 vss vss nmos_lvt nfin=6 asej={6*fp*sdl} adej={6*fp*sdl} psej={2*(6*fp+sdl)} pdej={2*(6*fp+sdl)} $ fanout of five into the clkb driver
Nrk3p rk3 rk2 vdd vdd pmos_lvt nfin=6 asej={6*fp*sdl} adej={6*fp*sdl} psej={2*(6*fp+sdl)} pdej={2*(6*fp+sdl)} $ as Nrk3n
Nrk4n clkb rk3 vss vss nmos_lvt nfin=16 asej={16*fp*sdl} adej={16*fp*sdl} psej={2*(16*fp+sdl)} pdej={2*(16*fp+sdl)} $ 102 fins of flop clocks, the clk driver and 10 um of wire
Nrk4p clkb rk3 vdd vdd pmos_lvt nfin=16 asej={16*fp*sdl} adej={16*fp*sdl} psej={2*(16*fp+sdl)} pdej={2*(16*fp+sdl)} $ as Nrk4n
Nrk5n clk clkb vss vss nmos_lvt nfin=16 asej={16*fp*sdl} adej={16*fp*sdl} psej={2*(16*fp+sdl)} pdej={2*(16*fp+sdl)} $ 102 fins of flop clocks and 10 um of wire
Nrk5p clk clkb vdd vdd pmos_lvt nfin=16 asej={16*fp*sdl} adej={16*fp*sdl} psej={2*(16*fp+sdl)} pdej={2*(16*fp+sdl)} $ as Nrk5n

* retime the Gray bits
* The slave and an inverter pair give both polarities of g3..g0, sized for
* up to 60 fins of decoder gates. Bit 3 also drives every gate's first device.
* The 3-fin slaves drive their complements near fanout three, so the decode
* starts early enough to settle within the cycle at ss with doubled wires.
Xfa0 c0 g0r g0b clk clkb vdd vss pi_flop nm=2 nq=3 nqb=4
Xfa1 c1 g1r g1b clk clkb vdd vss pi_flop nm=2 nq=3 nqb=5
Xfa2 c2 g2r g2b clk clkb vdd vss pi_flop nm=2 nq=3 nqb=6
Xfa3 c3 g3r g3b clk clkb vdd vss pi_flop nm=2 nq=3 nqb=4
Ngb0n g0 g0b vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ fanout of four
Ngb0p g0 g0b vdd vdd pmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ fanout of four
Ngb1n g1 g1b vss vss nmos_lvt nfin=5 asej={5*fp*sdl} adej={5*fp*sdl} psej={2*(5*fp+sdl)} pdej={2*(5*fp+sdl)} $ fanout of four
Ngb1p g1 g1b vdd vdd pmos_lvt nfin=5 asej={5*fp*sdl} adej={5*fp*sdl} psej={2*(5*fp+sdl)} pdej={2*(5*fp+sdl)} $ fanout of four
Ngb2n g2 g2b vss vss nmos_lvt nfin=6 asej={6*fp*sdl} adej={6*fp*sdl} psej={2*(6*fp+sdl)} pdej={2*(6*fp+sdl)} $ fanout of four
Ngb2p g2 g2b vdd vdd pmos_lvt nfin=6 asej={6*fp*sdl} adej={6*fp*sdl} psej={2*(6*fp+sdl)} pdej={2*(6*fp+sdl)} $ fanout of four
Ngb3n g3 g3b vss vss nmos_lvt nfin=12 asej={12*fp*sdl} adej={12*fp*sdl} psej={2*(12*fp+sdl)} pdej={2*(12*fp+sdl)} $ fanout of four into 15 gates
Ngb3p g3 g3b vdd vdd pmos_lvt nfin=12 asej={12*fp*sdl} adej={12*fp*sdl} psej={2*(12*fp+sdl)} pdej={2*(12*fp+sdl)} $ fanout of four into 15 gates
Xfa4 c4 g4 g4b clk clkb vdd vss pi_flop nq=2 nqb=2
Xfa5 c5 g5 g5b clk clkb vdd vss pi_flop nq=2 nqb=2

* decode the thermometer from the Gray bits
* Each gate gives thjb, the complement of m >= j, where m is the binary count
* of g3..g0. Its network holds every prime implicant, so the one bit that a code
* step changes cannot glitch it, and the skew between g and gb does not matter.
* One stage keeps the decode inside the cycle at ss, so the controls switch one
* cycle after the Gray bits and settle well before the next code. Every gate
* device is 2 fins for one flop load, and stacks of four settle within the cycle.
* Threshold 8 is g3b itself.

* m >= 1: g3 + g2 + g1 + g0
Nth1n1 th1b g3 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth1n2 th1b g2 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth1n3 th1b g1 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth1n4 th1b g0 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth1p1 th1x1 g3 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth1p2 th1x2 g2 th1x1 vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth1p3 th1x3 g1 th1x2 vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth1p4 th1b g0 th1x3 vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}

* m >= 2: g3 + g2 + g1
Nth2n1 th2b g3 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth2n2 th2b g2 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth2n3 th2b g1 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth2p1 th2x1 g3 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth2p2 th2x2 g2 th2x1 vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth2p3 th2b g1 th2x2 vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}

* m >= 3: g3 + g2 + g1 g0b
Nth3n1 th3b g3 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth3n2 th3b g2 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth3n3 th3b g1 th3x1 vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth3n4 th3x1 g0b vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth3p1 th3x2 g3 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth3p2 th3x3 g2 th3x2 vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth3p3 th3b g1 th3x3 vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth3p4 th3b g0b th3x3 vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}

* m >= 4: g3 + g2
Nth4n1 th4b g3 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth4n2 th4b g2 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth4p1 th4x1 g3 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth4p2 th4b g2 th4x1 vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}

* m >= 5: g3 + g2 (g1b + g0)
Nth5n1 th5b g3 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth5n2 th5b g2 th5x1 vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth5n3 th5x1 g1b vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth5n4 th5x1 g0 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth5p1 th5x2 g3 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth5p2 th5b g2 th5x2 vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth5p3 th5x3 g1b th5x2 vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth5p4 th5b g0 th5x3 vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}

* m >= 6: g3 + g2 g1b
Nth6n1 th6b g3 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth6n2 th6b g2 th6x1 vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth6n3 th6x1 g1b vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth6p1 th6x2 g3 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth6p2 th6b g2 th6x2 vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth6p3 th6b g1b th6x2 vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}

* m >= 7: g3 + g2 g1b g0b
Nth7n1 th7b g3 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth7n2 th7b g2 th7x1 vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth7n3 th7x1 g1b th7x2 vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth7n4 th7x2 g0b vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth7p1 th7x3 g3 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth7p2 th7b g2 th7x3 vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth7p3 th7b g1b th7x3 vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth7p4 th7b g0b th7x3 vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}

* m >= 9: g3 (g2b + g1 + g0)
Nth9n1 th9b g3 th9x1 vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth9n2 th9x1 g2b vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth9n3 th9x1 g1 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth9n4 th9x1 g0 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth9p1 th9b g3 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth9p2 th9x2 g2b vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth9p3 th9x3 g1 th9x2 vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth9p4 th9b g0 th9x3 vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}

* m >= 10: g3 (g2b + g1)
Nth10n1 th10b g3 th10x1 vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth10n2 th10x1 g2b vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth10n3 th10x1 g1 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth10p1 th10b g3 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth10p2 th10x2 g2b vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth10p3 th10b g1 th10x2 vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}

* m >= 11: g3 (g2b + g1 g0b)
Nth11n1 th11b g3 th11x1 vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth11n2 th11x1 g2b vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth11n3 th11x1 g1 th11x2 vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth11n4 th11x2 g0b vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth11p1 th11b g3 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth11p2 th11x3 g2b vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth11p3 th11b g1 th11x3 vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth11p4 th11b g0b th11x3 vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}

* m >= 12: g3 g2b
Nth12n1 th12b g3 th12x1 vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth12n2 th12x1 g2b vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth12p1 th12b g3 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth12p2 th12b g2b vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}

* m >= 13: g3 g2b (g1b + g0)
Nth13n1 th13b g3 th13x1 vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth13n2 th13x1 g2b th13x2 vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth13n3 th13x2 g1b vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth13n4 th13x2 g0 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth13p1 th13b g3 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth13p2 th13b g2b vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth13p3 th13x3 g1b vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth13p4 th13b g0 th13x3 vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}

* m >= 14: g3 g2b g1b
Nth14n1 th14b g3 th14x1 vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth14n2 th14x1 g2b th14x2 vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth14n3 th14x2 g1b vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth14p1 th14b g3 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth14p2 th14b g2b vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth14p3 th14b g1b vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}

* m >= 15: g3 g2b g1b g0b
Nth15n1 th15b g3 th15x1 vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth15n2 th15x1 g2b th15x2 vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth15n3 th15x2 g1b th15x3 vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth15n4 th15x3 g0b vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth15p1 th15b g3 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth15p2 th15b g2b vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth15p3 th15b g1b vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}
Nth15p4 th15b g0b vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)}

* quadrant parity, d4 = g5 xor g4
Nxgn1 d4 g5 xgx1 vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ one 2-fin flop master
Nxgn2 xgx1 g4 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ one 2-fin flop master
Nxgn3 d4 g5b xgx2 vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ one 2-fin flop master
Nxgn4 xgx2 g4b vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ one 2-fin flop master
Nxgp1 xgx3 g5 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ one 2-fin flop master
Nxgp2 xgx3 g4 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ one 2-fin flop master
Nxgp3 d4 g5b xgx3 vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ one 2-fin flop master
Nxgp4 d4 g4b xgx3 vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ one 2-fin flop master

* retime the unit and sign controls
* Unit 16 follows g5 xor g4. It adds the one unit that the reflected Gray count
* lacks in quadrants 1 and 3, so every code step moves exactly one unit.
* The I sign follows g4 and the Q sign follows g5. A control flop drives a
* 6-fin switch from each output, so its slave and complement are 2 fins.
* Its 2-fin master settles within the half cycle that the clock skew leaves
* it. A sign flop drives an 8-fin tail switch and its 1-fin hold from each
* output, so its slave and complement are 4 fins.
Xfc1 th1b sel1b sel1 clk clkb vdd vss pi_flop nm=2 nq=2 nqb=2
Xfc2 th2b sel2b sel2 clk clkb vdd vss pi_flop nm=2 nq=2 nqb=2
Xfc3 th3b sel3b sel3 clk clkb vdd vss pi_flop nm=2 nq=2 nqb=2
Xfc4 th4b sel4b sel4 clk clkb vdd vss pi_flop nm=2 nq=2 nqb=2
Xfc5 th5b sel5b sel5 clk clkb vdd vss pi_flop nm=2 nq=2 nqb=2
Xfc6 th6b sel6b sel6 clk clkb vdd vss pi_flop nm=2 nq=2 nqb=2
Xfc7 th7b sel7b sel7 clk clkb vdd vss pi_flop nm=2 nq=2 nqb=2
Xfc8 g3b sel8b sel8 clk clkb vdd vss pi_flop nm=2 nq=2 nqb=2
Xfc9 th9b sel9b sel9 clk clkb vdd vss pi_flop nm=2 nq=2 nqb=2
Xfc10 th10b sel10b sel10 clk clkb vdd vss pi_flop nm=2 nq=2 nqb=2
Xfc11 th11b sel11b sel11 clk clkb vdd vss pi_flop nm=2 nq=2 nqb=2
Xfc12 th12b sel12b sel12 clk clkb vdd vss pi_flop nm=2 nq=2 nqb=2
Xfc13 th13b sel13b sel13 clk clkb vdd vss pi_flop nm=2 nq=2 nqb=2
Xfc14 th14b sel14b sel14 clk clkb vdd vss pi_flop nm=2 nq=2 nqb=2
Xfc15 th15b sel15b sel15 clk clkb vdd vss pi_flop nm=2 nq=2 nqb=2
Xfc16 d4 sel16 sel16b clk clkb vdd vss pi_flop nm=2 nq=2 nqb=2
Xfci g4 invi invib clk clkb vdd vss pi_flop nm=2 nq=3 nqb=4
Xfcq g5 invq invqb clk clkb vdd vss pi_flop nm=2 nq=3 nqb=4

* local wire loads
Cw_clk clk vss {0.2f*10*cfac*wire} $ 10 um across the flops
Cw_clkb clkb vss {0.2f*10*cfac*wire} $ 10 um across the flops
Cw_ibias ibias vss {0.15f*cfac*wire}
Cw_outp outp vss {0.15f*cfac*wire}
Cw_outn outn vss {0.15f*cfac*wire}
Cw_vin vin vss {0.15f*cfac*wire}
Cw_aip aip vss {0.15f*cfac*wire}
Cw_ain ain vss {0.15f*cfac*wire}
Cw_aqp aqp vss {0.15f*cfac*wire}
Cw_aqn aqn vss {0.15f*cfac*wire}
Cw_bip bip vss {0.15f*cfac*wire}
Cw_bin bin vss {0.15f*cfac*wire}
Cw_tai tai vss {0.15f*cfac*wire}
Cw_tbi tbi vss {0.15f*cfac*wire}
Cw_tci tci vss {0.15f*cfac*wire}
Cw_bqp bqp vss {0.15f*cfac*wire}
Cw_bqn bqn vss {0.15f*cfac*wire}
Cw_taq taq vss {0.15f*cfac*wire}
Cw_tbq tbq vss {0.15f*cfac*wire}
Cw_tcq tcq vss {0.15f*cfac*wire}
Cw_ti ti vss {0.15f*cfac*wire}
Cw_tq tq vss {0.15f*cfac*wire}
Cw_rxp rxp vss {0.15f*cfac*wire}
Cw_rxn rxn vss {0.15f*cfac*wire}
Cw_ryp ryp vss {0.15f*cfac*wire}
Cw_ryn ryn vss {0.15f*cfac*wire}
Cw_rk1 rk1 vss {0.15f*cfac*wire}
Cw_rk2 rk2 vss {0.15f*cfac*wire}
Cw_rk3 rk3 vss {0.15f*cfac*wire}
Cw_g0r g0r vss {0.15f*cfac*wire}
Cw_g1r g1r vss {0.15f*cfac*wire}
Cw_g2r g2r vss {0.15f*cfac*wire}
Cw_g3r g3r vss {0.15f*cfac*wire}
Cw_g0b g0b vss {0.15f*cfac*wire}
Cw_g1b g1b vss {0.15f*cfac*wire}
Cw_g2b g2b vss {0.15f*cfac*wire}
Cw_g3b g3b vss {0.15f*cfac*wire}
Cw_g4b g4b vss {0.15f*cfac*wire}
Cw_g5b g5b vss {0.15f*cfac*wire}
Cw_g0 g0 vss {0.15f*cfac*wire}
Cw_g1 g1 vss {0.15f*cfac*wire}
Cw_g2 g2 vss {0.15f*cfac*wire}
Cw_g3 g3 vss {0.15f*cfac*wire}
Cw_g4 g4 vss {0.15f*cfac*wire}
Cw_g5 g5 vss {0.15f*cfac*wire}
Cw_th1x1 th1x1 vss {0.15f*cfac*wire}
Cw_th1x2 th1x2 vss {0.15f*cfac*wire}
Cw_th1x3 th1x3 vss {0.15f*cfac*wire}
Cw_th2x1 th2x1 vss {0.15f*cfac*wire}
Cw_th2x2 th2x2 vss {0.15f*cfac*wire}
Cw_th3x1 th3x1 vss {0.15f*cfac*wire}
Cw_th3x2 th3x2 vss {0.15f*cfac*wire}
Cw_th3x3 th3x3 vss {0.15f*cfac*wire}
Cw_th4x1 th4x1 vss {0.15f*cfac*wire}
Cw_th5x1 th5x1 vss {0.15f*cfac*wire}
Cw_th5x2 th5x2 vss {0.15f*cfac*wire}
Cw_th5x3 th5x3 vss {0.15f*cfac*wire}
Cw_th6x1 th6x1 vss {0.15f*cfac*wire}
Cw_th6x2 th6x2 vss {0.15f*cfac*wire}
Cw_th7x1 th7x1 vss {0.15f*cfac*wire}
Cw_th7x2 th7x2 vss {0.15f*cfac*wire}
Cw_th7x3 th7x3 vss {0.15f*cfac*wire}
Cw_th9x1 th9x1 vss {0.15f*cfac*wire}
Cw_th9x2 th9x2 vss {0.15f*cfac*wire}
Cw_th9x3 th9x3 vss {0.15f*cfac*wire}
Cw_th10x1 th10x1 vss {0.15f*cfac*wire}
Cw_th10x2 th10x2 vss {0.15f*cfac*wire}
Cw_th11x1 th11x1 vss {0.15f*cfac*wire}
Cw_th11x2 th11x2 vss {0.15f*cfac*wire}
Cw_th11x3 th11x3 vss {0.15f*cfac*wire}
Cw_th12x1 th12x1 vss {0.15f*cfac*wire}
Cw_th13x1 th13x1 vss {0.15f*cfac*wire}
Cw_th13x2 th13x2 vss {0.15f*cfac*wire}
Cw_th13x3 th13x3 vss {0.15f*cfac*wire}
Cw_th14x1 th14x1 vss {0.15f*cfac*wire}
Cw_th14x2 th14x2 vss {0.15f*cfac*wire}
Cw_th15x1 th15x1 vss {0.15f*cfac*wire}
Cw_th15x2 th15x2 vss {0.15f*cfac*wire}
Cw_th15x3 th15x3 vss {0.15f*cfac*wire}
Cw_th1b th1b vss {0.15f*cfac*wire}
Cw_th2b th2b vss {0.15f*cfac*wire}
Cw_th3b th3b vss {0.15f*cfac*wire}
Cw_th4b th4b vss {0.15f*cfac*wire}
Cw_th5b th5b vss {0.15f*cfac*wire}
Cw_th6b th6b vss {0.15f*cfac*wire}
Cw_th7b th7b vss {0.15f*cfac*wire}
Cw_th9b th9b vss {0.15f*cfac*wire}
Cw_th10b th10b vss {0.15f*cfac*wire}
Cw_th11b th11b vss {0.15f*cfac*wire}
Cw_th12b th12b vss {0.15f*cfac*wire}
Cw_th13b th13b vss {0.15f*cfac*wire}
Cw_th14b th14b vss {0.15f*cfac*wire}
Cw_th15b th15b vss {0.15f*cfac*wire}
Cw_xgx1 xgx1 vss {0.15f*cfac*wire}
Cw_xgx2 xgx2 vss {0.15f*cfac*wire}
Cw_xgx3 xgx3 vss {0.15f*cfac*wire}
Cw_d4 d4 vss {0.15f*cfac*wire}
Cw_sel1 sel1 vss {0.15f*cfac*wire}
Cw_sel2 sel2 vss {0.15f*cfac*wire}
Cw_sel3 sel3 vss {0.15f*cfac*wire}
Cw_sel4 sel4 vss {0.15f*cfac*wire}
Cw_sel5 sel5 vss {0.15f*cfac*wire}
Cw_sel6 sel6 vss {0.15f*cfac*wire}
Cw_sel7 sel7 vss {0.15f*cfac*wire}
Cw_sel8 sel8 vss {0.15f*cfac*wire}
Cw_sel9 sel9 vss {0.15f*cfac*wire}
Cw_sel10 sel10 vss {0.15f*cfac*wire}
Cw_sel11 sel11 vss {0.15f*cfac*wire}
Cw_sel12 sel12 vss {0.15f*cfac*wire}
Cw_sel13 sel13 vss {0.15f*cfac*wire}
Cw_sel14 sel14 vss {0.15f*cfac*wire}
Cw_sel15 sel15 vss {0.15f*cfac*wire}
Cw_sel16 sel16 vss {0.15f*cfac*wire}
Cw_sel1b sel1b vss {0.15f*cfac*wire}
Cw_sel2b sel2b vss {0.15f*cfac*wire}
Cw_sel3b sel3b vss {0.15f*cfac*wire}
Cw_sel4b sel4b vss {0.15f*cfac*wire}
Cw_sel5b sel5b vss {0.15f*cfac*wire}
Cw_sel6b sel6b vss {0.15f*cfac*wire}
Cw_sel7b sel7b vss {0.15f*cfac*wire}
Cw_sel8b sel8b vss {0.15f*cfac*wire}
Cw_sel9b sel9b vss {0.15f*cfac*wire}
Cw_sel10b sel10b vss {0.15f*cfac*wire}
Cw_sel11b sel11b vss {0.15f*cfac*wire}
Cw_sel12b sel12b vss {0.15f*cfac*wire}
Cw_sel13b sel13b vss {0.15f*cfac*wire}
Cw_sel14b sel14b vss {0.15f*cfac*wire}
Cw_sel15b sel15b vss {0.15f*cfac*wire}
Cw_sel16b sel16b vss {0.15f*cfac*wire}
Cw_invi invi vss {0.15f*cfac*wire}
Cw_invib invib vss {0.15f*cfac*wire}
Cw_invq invq vss {0.15f*cfac*wire}
Cw_invqb invqb vss {0.15f*cfac*wire}
.ends pi
