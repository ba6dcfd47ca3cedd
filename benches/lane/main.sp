* Whole lane on transistors

Xl rxp rxn ip in qp qn iref pk1 pk0 cal
+ d5 d4 d3 d2 d1 d0 e6 e5 e4 e3 e2 e1 e0
+ teh5 teh4 teh3 teh2 teh1 teh0 tel5 tel4 tel3 tel2 tel1 tel0 tee5 tee4 tee3 tee2 tee1 tee0
+ toh5 toh4 toh3 toh2 toh1 toh0 tol5 tol4 tol3 tol2 tol1 tol0 toe5 toe4 toe3 toe2 toe1 toe0
+ c5 c4 c3 c2 c1 c0
+ data7 data6 data5 data4 data3 data2 data1 data0
+ hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0
+ err7 err6 err5 err4 err3 err2 err1 err0
+ clk2g vdd vddc 0 lane

* logic inputs, 1 fF each
Cdata7 data7 0 1f
Cdata6 data6 0 1f
Cdata5 data5 0 1f
Cdata4 data4 0 1f
Cdata3 data3 0 1f
Cdata2 data2 0 1f
Cdata1 data1 0 1f
Cdata0 data0 0 1f
Chi7 hi7 0 1f
Chi6 hi6 0 1f
Chi5 hi5 0 1f
Chi4 hi4 0 1f
Chi3 hi3 0 1f
Chi2 hi2 0 1f
Chi1 hi1 0 1f
Chi0 hi0 0 1f
Cerr7 err7 0 1f
Cerr6 err6 0 1f
Cerr5 err5 0 1f
Cerr4 err4 0 1f
Cerr3 err3 0 1f
Cerr2 err2 0 1f
Cerr1 err1 0 1f
Cerr0 err0 0 1f
Cclk2g clk2g 0 2f
