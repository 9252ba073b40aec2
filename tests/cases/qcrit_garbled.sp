* Garbled deck: the bench must stop on it
VDD vdd 0 1.8
R1 vdd
XC1 node 0 no_such_model W=1 L=1
.end
