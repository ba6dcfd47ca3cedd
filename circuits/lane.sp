* Lane top, pads to 2 GHz words
.subckt lane rxp rxn ip in qp qn iref pk1 pk0 cal
+ d5 d4 d3 d2 d1 d0
+ e6 e5 e4 e3 e2 e1 e0
+ teh5 teh4 teh3 teh2 teh1 teh0
+ tel5 tel4 tel3 tel2 tel1 tel0
+ tee5 tee4 tee3 tee2 tee1 tee0
+ toh5 toh4 toh3 toh2 toh1 toh0
+ tol5 tol4 tol3 tol2 tol1 tol0
+ toe5 toe4 toe3 toe2 toe1 toe0
+ c5 c4 c3 c2 c1 c0
+ data7 data6 data5 data4 data3 data2 data1 data0
+ hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0
+ err7 err6 err5 err4 err3 err2 err1 err0
+ clk2g vdd vddc vss

* The front end stays on vdd at its DC state, because the 100 nF input coupling would hold a wrong
* common mode for microseconds after a supply ramp. The clocked domain from the PI on runs from vddc.

* pads, termination and bias
Xpadp rxp inp vdd vss pad_esd
Xpadn rxn inn vdd vss pad_esd
Xterm inp inn vcm vdd vss term
Xbias iref ictle ipi vdd vss bias

* equaliser and thresholds
Xctle inp inn outp outn pk1 pk0 cal ictle vdd vss ctle
Xdac d5 d4 d3 d2 d1 d0 e6 e5 e4 e3 e2 e1 e0 vdp vdn vep ven outp outn ictle vdd vss thr_dac

* clock path
Xpi ip in qp qn c5 c4 c3 c2 c1 c0 ipi pip pin vddc vss pi
Xcml pip pin cko ckob vddc vss cml2cmos
Xckbuf cko ckob ck0 ck180 vddc vss clkbuf
Xdiv4 ck0 ck180 i4 i4b q4 q4b vddc vss div2
Xdiv2g i4 i4b clk2g clk2gb q2 q2b vddc vss div2

* even phase on ck0 captured by q4b, odd phase on ck180 by i4, each mid-window
Xeven ck0 outp outn vdp vdn vep ven teh5 teh4 teh3 teh2 teh1 teh0 tel5 tel4 tel3 tel2 tel1 tel0 tee5 tee4 tee3 tee2 tee1 tee0 q4b q4 clk2g data6 data4 data2 data0 hi6 hi4 hi2 hi0 err6 err4 err2 err0 vddc vss phase
Xodd ck180 outp outn vdp vdn vep ven toh5 toh4 toh3 toh2 toh1 toh0 tol5 tol4 tol3 tol2 tol1 tol0 toe5 toe4 toe3 toe2 toe1 toe0 i4 i4b clk2g data7 data5 data3 data1 hi7 hi5 hi3 hi1 err7 err5 err3 err1 vddc vss phase

* long nets
Cw_inp inp vss {0.2f*10*cfac*wire} $ 10 um pad to CTLE
Cw_inn inn vss {0.2f*10*cfac*wire} $ 10 um pad to CTLE
Cw_outp outp vss {0.2f*40*cfac*wire} $ 40 um CTLE to six slicers
Cw_outn outn vss {0.2f*40*cfac*wire} $ 40 um CTLE to six slicers
Cw_vdp vdp vss {0.2f*50*cfac*wire} $ 50 um DAC to four slicers
Cw_vdn vdn vss {0.2f*50*cfac*wire} $ 50 um DAC to four slicers
Cw_vep vep vss {0.2f*50*cfac*wire} $ 50 um DAC to two slicers
Cw_ven ven vss {0.2f*50*cfac*wire} $ 50 um DAC to two slicers
Cw_ck0 ck0 vss {0.2f*30*cfac*wire} $ 30 um clock spine
Cw_ck180 ck180 vss {0.2f*30*cfac*wire} $ 30 um clock spine
Cw_i4 i4 vss {0.2f*20*cfac*wire} $ 20 um to demuxes
Cw_i4b i4b vss {0.2f*20*cfac*wire} $ 20 um to demuxes
Cw_q4 q4 vss {0.2f*20*cfac*wire} $ 20 um to demuxes
Cw_q4b q4b vss {0.2f*20*cfac*wire} $ 20 um to demuxes
Cw_clk2g clk2g vss {0.2f*40*cfac*wire} $ 40 um to six demuxes and the logic
Cw_pip pip vss {0.2f*10*cfac*wire} $ 10 um PI to converter
Cw_pin pin vss {0.2f*10*cfac*wire} $ 10 um PI to converter
Cw_vcm vcm vss {0.15f*cfac*wire}
Cw_ictle ictle vss {0.2f*30*cfac*wire} $ 30 um bias to CTLE
Cw_ipi ipi vss {0.2f*60*cfac*wire} $ 60 um bias to PI
Cw_cko cko vss {0.15f*cfac*wire}
Cw_ckob ckob vss {0.15f*cfac*wire}
Cw_clk2gb clk2gb vss {0.15f*cfac*wire}
Cw_q2 q2 vss {0.15f*cfac*wire}
Cw_q2b q2b vss {0.15f*cfac*wire}

* output wires, 40 um each to the logic
Cw_data0 data0 vss {0.2f*40*cfac*wire}
Cw_data1 data1 vss {0.2f*40*cfac*wire}
Cw_data2 data2 vss {0.2f*40*cfac*wire}
Cw_data3 data3 vss {0.2f*40*cfac*wire}
Cw_data4 data4 vss {0.2f*40*cfac*wire}
Cw_data5 data5 vss {0.2f*40*cfac*wire}
Cw_data6 data6 vss {0.2f*40*cfac*wire}
Cw_data7 data7 vss {0.2f*40*cfac*wire}
Cw_hi0 hi0 vss {0.2f*40*cfac*wire}
Cw_hi1 hi1 vss {0.2f*40*cfac*wire}
Cw_hi2 hi2 vss {0.2f*40*cfac*wire}
Cw_hi3 hi3 vss {0.2f*40*cfac*wire}
Cw_hi4 hi4 vss {0.2f*40*cfac*wire}
Cw_hi5 hi5 vss {0.2f*40*cfac*wire}
Cw_hi6 hi6 vss {0.2f*40*cfac*wire}
Cw_hi7 hi7 vss {0.2f*40*cfac*wire}
Cw_err0 err0 vss {0.2f*40*cfac*wire}
Cw_err1 err1 vss {0.2f*40*cfac*wire}
Cw_err2 err2 vss {0.2f*40*cfac*wire}
Cw_err3 err3 vss {0.2f*40*cfac*wire}
Cw_err4 err4 vss {0.2f*40*cfac*wire}
Cw_err5 err5 vss {0.2f*40*cfac*wire}
Cw_err6 err6 vss {0.2f*40*cfac*wire}
Cw_err7 err7 vss {0.2f*40*cfac*wire}
.ends lane
