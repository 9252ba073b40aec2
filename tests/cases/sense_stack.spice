* Three rows of ml_sense mirrored about their shared rails, beside a copy mirrored about its ML edge

.subckt sense_stack ML0 ML1 ML2 PRE_NL PRE_NR MATCHL0 MATCHL1 MATCHL2 MATCHR0 MATCHR1 MATCHR2 VDD VSS
XL0 ML0 PRE_NL MATCHL0 VDD VSS ml_sense
XR0 ML0 PRE_NR MATCHR0 VDD VSS ml_sense
XL1 ML1 PRE_NL MATCHL1 VDD VSS ml_sense
XR1 ML1 PRE_NR MATCHR1 VDD VSS ml_sense
XL2 ML2 PRE_NL MATCHL2 VDD VSS ml_sense
XR2 ML2 PRE_NR MATCHR2 VDD VSS ml_sense
.ends sense_stack
