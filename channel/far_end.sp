* Far-end driver source resistance
.subckt far_end sp sn outp outn
Rp sp outp 50
Rn sn outn 50
.ends
