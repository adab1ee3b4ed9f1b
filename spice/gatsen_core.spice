* Gatsen core: sensing cell and op amp

.subckt gatsen_core VDD VSS IBT IB VS VP VPD INP INN OUT
Xsense VDD VSS IBT VS VP VPD gatsen_sense
Xopamp VDD VSS IB INP INN OUT gatsen_opamp
.ends gatsen_core
