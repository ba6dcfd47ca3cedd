rtl/rx_pkg.sv
rtl/deser2g.sv
rtl/prbs7_gen.sv
rtl/prbs7_chk.sv
rtl/offset_cal.sv
rtl/level_adapt.sv
rtl/mm_cdr.sv
rtl/sequencer.sv
rtl/eye_scan.sv
rtl/regs.sv
rtl/rx_top.sv
