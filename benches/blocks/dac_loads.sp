* Loads on the error thresholds

* two error slicers, clock low, inputs at the CTLE's common mode
Vck ck 0 0
Vin_p sp 0 {incm}
Vin_n sn 0 {incm}
Xerr0 ck sp sn vep ven 0 0 0 0 0 0 qe0 qeb0 vdd 0 slicer
Xerr1 ck sp sn vep ven 0 0 0 0 0 0 qe1 qeb1 vdd 0 slicer
