* CTLE, source degenerated
.subckt ctle inp inn outp outn pk1 pk0 cal ibias vdd vss
.param fp=27n sdl=36n

* mirror reference
Nbias ibias ibias vss vss nmos_lvt nfin=4 asej={4*fp*sdl} adej={4*fp*sdl} psej={2*(4*fp+sdl)} pdej={2*(4*fp+sdl)} $ 5 uA a fin from the 20 uA reference

* cal inverter
Ncalp calb cal vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ static, minimum
Ncaln calb cal vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ static, minimum

* steer the tail bias
Npassmain ibias calb tgmain vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ passes a static gate voltage
Noffmain tgmain cal vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ turns the signal tails off in cal
Npassdum ibias cal tgdum vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ passes a static gate voltage
Noffdum tgdum calb vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} $ turns the dummy tails off in normal mode

* input pair
Ninp outn inp srcp vss nmos_lvt nfin=120 asej={120*fp*sdl} adej={120*fp*sdl} psej={2*(120*fp+sdl)} pdej={2*(120*fp+sdl)} $ 3.7 uA a fin, near weak inversion for gm at a 0.5 V input common mode
Ninn outp inn srcn vss nmos_lvt nfin=120 asej={120*fp*sdl} adej={120*fp*sdl} psej={2*(120*fp+sdl)} pdej={2*(120*fp+sdl)} $ matches Ninp

* split tails
Ntailp srcp tgmain vss vss nmos_lvt nfin=90 asej={90*fp*sdl} adej={90*fp*sdl} psej={2*(90*fp+sdl)} pdej={2*(90*fp+sdl)} $ 22.5 times the reference
Ntailn srcn tgmain vss vss nmos_lvt nfin=90 asej={90*fp*sdl} adej={90*fp*sdl} psej={2*(90*fp+sdl)} pdej={2*(90*fp+sdl)} $ matches Ntailp

* degeneration
Rdeg srcp srcn {1150*rfac}

* switched peaking capacitors
* pk1 weighs about three times pk0 so that code 3 still flattens the pulse at ff, where every RC is
* about 25% shorter. Both grew by a third with the output pole, which takes about 1.3 dB of the
* peaking at 4 GHz at ss.
Cpk0p srcp pk0p {60f*cfac}
Nsw0p pk0p pk0 vss vss nmos_lvt nfin=48 asej={48*fp*sdl} adej={48*fp*sdl} psej={2*(48*fp+sdl)} pdej={2*(48*fp+sdl)} $ on resistance well below the capacitor reactance at 4 GHz
Cpk0n srcn pk0n {60f*cfac}
Nsw0n pk0n pk0 vss vss nmos_lvt nfin=48 asej={48*fp*sdl} adej={48*fp*sdl} psej={2*(48*fp+sdl)} pdej={2*(48*fp+sdl)} $ on resistance well below the capacitor reactance at 4 GHz
Cpk1p srcp pk1p {200f*cfac}
Nsw1p pk1p pk1 vss vss nmos_lvt nfin=144 asej={144*fp*sdl} adej={144*fp*sdl} psej={2*(144*fp+sdl)} pdej={2*(144*fp+sdl)} $ on resistance well below the capacitor reactance at 4 GHz
Cpk1n srcn pk1n {200f*cfac}
Nsw1n pk1n pk1 vss vss nmos_lvt nfin=144 asej={144*fp*sdl} adej={144*fp*sdl} psej={2*(144*fp+sdl)} pdej={2*(144*fp+sdl)} $ on resistance well below the capacitor reactance at 4 GHz

* dummy pair for cal
* The dummy gates sit on cal itself. Tied to vdd they would sit in triode and load the outputs
* by about 2 kohm each in normal mode.
Ndump outn cal dsrcp vss nmos_lvt nfin=120 asej={120*fp*sdl} adej={120*fp*sdl} psej={2*(120*fp+sdl)} pdej={2*(120*fp+sdl)} $ matches Ninp, gate on cal so that it is off in normal mode
Ndumn outp cal dsrcn vss nmos_lvt nfin=120 asej={120*fp*sdl} adej={120*fp*sdl} psej={2*(120*fp+sdl)} pdej={2*(120*fp+sdl)} $ matches Ninn
Ntaildp dsrcp tgdum vss vss nmos_lvt nfin=83 asej={83*fp*sdl} adej={83*fp*sdl} psej={2*(83*fp+sdl)} pdej={2*(83*fp+sdl)} $ fewer fins than Ntailp to offset its higher drain voltage
Ntaildn dsrcn tgdum vss vss nmos_lvt nfin=83 asej={83*fp*sdl} adej={83*fp*sdl} psej={2*(83*fp+sdl)} pdej={2*(83*fp+sdl)} $ matches Ntaildp
Rdegd dsrcp dsrcn {1150*rfac}

* loads, 0.2 V drop at 450 uA
Rlp vdd outp {444*rfac}
Rln vdd outn {444*rfac}

* output pole
* The pole after the peaking sits near 6 GHz at tt with the slicers and the route, so that channel and
* CTLE fall toward the duobinary null at 8 GHz instead of lifting the neighbours' crosstalk there.
* Across the outputs it loads the common mode and the DAC's sense not at all.
Cpole outp outn {15f*cfac} $ 30 fF a side for the differential signal

* local wires
Cw_calb calb vss {0.15f*cfac*wire}
Cw_tgmain tgmain vss {0.15f*cfac*wire}
Cw_tgdum tgdum vss {0.15f*cfac*wire}
Cw_srcp srcp vss {0.15f*cfac*wire}
Cw_srcn srcn vss {0.15f*cfac*wire}
Cw_pk0p pk0p vss {0.15f*cfac*wire}
Cw_pk0n pk0n vss {0.15f*cfac*wire}
Cw_pk1p pk1p vss {0.15f*cfac*wire}
Cw_pk1n pk1n vss {0.15f*cfac*wire}
Cw_dsrcp dsrcp vss {0.15f*cfac*wire}
Cw_dsrcn dsrcn vss {0.15f*cfac*wire}
.ends ctle
