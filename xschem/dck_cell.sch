v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCK cell: copy A (11T-NOR), copy B, coupling gates and keepers} 0 -300 0 0 0.4 0.4 {}
T {Keepers are whole inverters from copy B onto copy A, so both stored values of Q and QB get the same help.} 400 -260 0 0 0.25 0.25 {}
T {Two keeper transistors would help one stored value only, while Qcrit is the least over both values.} 400 -230 0 0 0.25 0.25 {}
T {Coupling gates and keepers have L = 6 um: weak enough that a held disagreement stays within 10% of the rails,} 400 -200 0 0 0.25 0.25 {}
T {and their channels add node capacitance that raises Qcrit.} 400 -170 0 0 0.25 0.25 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=WL}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=BL}
C {iopin.sym} 0 -160 0 0 {name=p3 lab=BLB}
C {iopin.sym} 0 -140 0 0 {name=p4 lab=SL}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=SLB}
C {iopin.sym} 0 -100 0 0 {name=p6 lab=ML}
C {iopin.sym} 0 -80 0 0 {name=p7 lab=Q}
C {iopin.sym} 0 -60 0 0 {name=p8 lab=QB}
C {iopin.sym} 0 -40 0 0 {name=p9 lab=Q2}
C {iopin.sym} 0 -20 0 0 {name=p10 lab=Q2B}
C {iopin.sym} 0 0 0 0 {name=p11 lab=VDD}
C {iopin.sym} 0 20 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MPA1
W=1.3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 130 0 1 {name=l_MPA1_320_130 lab=Q}
C {lab_pin.sym} 280 100 0 0 {name=l_MPA1_280_100 lab=QB}
C {lab_pin.sym} 320 70 0 1 {name=l_MPA1_320_70 lab=VDD}
C {lab_pin.sym} 320 100 0 1 {name=l_MPA1_320_100 lab=VDD}
T {3x ref drive, Qcrit and rule 1} 360 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MNA1
W=1.6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 70 0 1 {name=l_MNA1_720_70 lab=Q}
C {lab_pin.sym} 680 100 0 0 {name=l_MNA1_680_100 lab=QB}
C {lab_pin.sym} 720 130 0 1 {name=l_MNA1_720_130 lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=l_MNA1_720_100 lab=VSS}
T {1.6 over access, masked write} 760 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MPA2
W=1.3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 130 0 1 {name=l_MPA2_1120_130 lab=QB}
C {lab_pin.sym} 1080 100 0 0 {name=l_MPA2_1080_100 lab=Q}
C {lab_pin.sym} 1120 70 0 1 {name=l_MPA2_1120_70 lab=VDD}
C {lab_pin.sym} 1120 100 0 1 {name=l_MPA2_1120_100 lab=VDD}
T {3x ref drive, Qcrit and rule 1} 1160 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MNA2
W=1.6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 70 0 1 {name=l_MNA2_1520_70 lab=QB}
C {lab_pin.sym} 1480 100 0 0 {name=l_MNA2_1480_100 lab=Q}
C {lab_pin.sym} 1520 130 0 1 {name=l_MNA2_1520_130 lab=VSS}
C {lab_pin.sym} 1520 100 0 1 {name=l_MNA2_1520_100 lab=VSS}
T {1.6 over access, masked write} 1560 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MXA1
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 230 0 1 {name=l_MXA1_320_230 lab=BL}
C {lab_pin.sym} 280 260 0 0 {name=l_MXA1_280_260 lab=WL}
C {lab_pin.sym} 320 290 0 1 {name=l_MXA1_320_290 lab=Q}
C {lab_pin.sym} 320 260 0 1 {name=l_MXA1_320_260 lab=VSS}
T {wins over the 1.3 pull-up in write} 360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 260 0 0 {name=MXA2
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 230 0 1 {name=l_MXA2_720_230 lab=BLB}
C {lab_pin.sym} 680 260 0 0 {name=l_MXA2_680_260 lab=WL}
C {lab_pin.sym} 720 290 0 1 {name=l_MXA2_720_290 lab=QB}
C {lab_pin.sym} 720 260 0 1 {name=l_MXA2_720_260 lab=VSS}
T {wins over the 1.3 pull-up in write} 760 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 260 0 0 {name=MT1N
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 230 0 1 {name=l_MT1N_1120_230 lab=SLB}
C {lab_pin.sym} 1080 260 0 0 {name=l_MT1N_1080_260 lab=Q}
C {lab_pin.sym} 1120 290 0 1 {name=l_MT1N_1120_290 lab=MM}
C {lab_pin.sym} 1120 260 0 1 {name=l_MT1N_1120_260 lab=VSS}
T {min, drives MM only} 1160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 260 0 0 {name=MT1P
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 290 0 1 {name=l_MT1P_1520_290 lab=SLB}
C {lab_pin.sym} 1480 260 0 0 {name=l_MT1P_1480_260 lab=QB}
C {lab_pin.sym} 1520 230 0 1 {name=l_MT1P_1520_230 lab=MM}
C {lab_pin.sym} 1520 260 0 1 {name=l_MT1P_1520_260 lab=VDD}
T {min, drives MM only} 1560 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 420 0 0 {name=MT2N
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 390 0 1 {name=l_MT2N_320_390 lab=SL}
C {lab_pin.sym} 280 420 0 0 {name=l_MT2N_280_420 lab=QB}
C {lab_pin.sym} 320 450 0 1 {name=l_MT2N_320_450 lab=MM}
C {lab_pin.sym} 320 420 0 1 {name=l_MT2N_320_420 lab=VSS}
T {min, drives MM only} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 420 0 0 {name=MT2P
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 450 0 1 {name=l_MT2P_720_450 lab=SL}
C {lab_pin.sym} 680 420 0 0 {name=l_MT2P_680_420 lab=Q}
C {lab_pin.sym} 720 390 0 1 {name=l_MT2P_720_390 lab=MM}
C {lab_pin.sym} 720 420 0 1 {name=l_MT2P_720_420 lab=VDD}
T {min, drives MM only} 760 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 420 0 0 {name=MPD
W=0.7
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 390 0 1 {name=l_MPD_1120_390 lab=ML}
C {lab_pin.sym} 1080 420 0 0 {name=l_MPD_1080_420 lab=MM}
C {lab_pin.sym} 1120 450 0 1 {name=l_MPD_1120_450 lab=VSS}
C {lab_pin.sym} 1120 420 0 1 {name=l_MPD_1120_420 lab=VSS}
T {2x keeper current at fs_hot} 1160 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 420 0 0 {name=MPB1
W=1.3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 450 0 1 {name=l_MPB1_1520_450 lab=Q2}
C {lab_pin.sym} 1480 420 0 0 {name=l_MPB1_1480_420 lab=Q2B}
C {lab_pin.sym} 1520 390 0 1 {name=l_MPB1_1520_390 lab=VDD}
C {lab_pin.sym} 1520 420 0 1 {name=l_MPB1_1520_420 lab=VDD}
T {3x ref drive, Qcrit and rule 1} 1560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 580 0 0 {name=MNB1
W=1.6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 550 0 1 {name=l_MNB1_320_550 lab=Q2}
C {lab_pin.sym} 280 580 0 0 {name=l_MNB1_280_580 lab=Q2B}
C {lab_pin.sym} 320 610 0 1 {name=l_MNB1_320_610 lab=VSS}
C {lab_pin.sym} 320 580 0 1 {name=l_MNB1_320_580 lab=VSS}
T {1.6 over access, masked write} 360 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 580 0 0 {name=MPB2
W=1.3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 610 0 1 {name=l_MPB2_720_610 lab=Q2B}
C {lab_pin.sym} 680 580 0 0 {name=l_MPB2_680_580 lab=Q2}
C {lab_pin.sym} 720 550 0 1 {name=l_MPB2_720_550 lab=VDD}
C {lab_pin.sym} 720 580 0 1 {name=l_MPB2_720_580 lab=VDD}
T {3x ref drive, Qcrit and rule 1} 760 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 580 0 0 {name=MNB2
W=1.6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 550 0 1 {name=l_MNB2_1120_550 lab=Q2B}
C {lab_pin.sym} 1080 580 0 0 {name=l_MNB2_1080_580 lab=Q2}
C {lab_pin.sym} 1120 610 0 1 {name=l_MNB2_1120_610 lab=VSS}
C {lab_pin.sym} 1120 580 0 1 {name=l_MNB2_1120_580 lab=VSS}
T {1.6 over access, masked write} 1160 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 580 0 0 {name=MXB1
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 550 0 1 {name=l_MXB1_1520_550 lab=BL}
C {lab_pin.sym} 1480 580 0 0 {name=l_MXB1_1480_580 lab=WL}
C {lab_pin.sym} 1520 610 0 1 {name=l_MXB1_1520_610 lab=Q2}
C {lab_pin.sym} 1520 580 0 1 {name=l_MXB1_1520_580 lab=VSS}
T {wins over the 1.3 pull-up in write} 1560 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 740 0 0 {name=MXB2
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 710 0 1 {name=l_MXB2_320_710 lab=BLB}
C {lab_pin.sym} 280 740 0 0 {name=l_MXB2_280_740 lab=WL}
C {lab_pin.sym} 320 770 0 1 {name=l_MXB2_320_770 lab=Q2B}
C {lab_pin.sym} 320 740 0 1 {name=l_MXB2_320_740 lab=VSS}
T {wins over the 1.3 pull-up in write} 360 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 740 0 0 {name=MC1N
W=0.42
L=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 710 0 1 {name=l_MC1N_720_710 lab=Q}
C {lab_pin.sym} 680 740 0 0 {name=l_MC1N_680_740 lab=VDD}
C {lab_pin.sym} 720 770 0 1 {name=l_MC1N_720_770 lab=Q2}
C {lab_pin.sym} 720 740 0 1 {name=l_MC1N_720_740 lab=VSS}
T {L 6, weak coupling for rule 2} 760 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 740 0 0 {name=MC1P
W=0.42
L=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 770 0 1 {name=l_MC1P_1120_770 lab=Q}
C {lab_pin.sym} 1080 740 0 0 {name=l_MC1P_1080_740 lab=VSS}
C {lab_pin.sym} 1120 710 0 1 {name=l_MC1P_1120_710 lab=Q2}
C {lab_pin.sym} 1120 740 0 1 {name=l_MC1P_1120_740 lab=VDD}
T {L 6, weak coupling for rule 2} 1160 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 740 0 0 {name=MC2N
W=0.42
L=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 710 0 1 {name=l_MC2N_1520_710 lab=QB}
C {lab_pin.sym} 1480 740 0 0 {name=l_MC2N_1480_740 lab=VDD}
C {lab_pin.sym} 1520 770 0 1 {name=l_MC2N_1520_770 lab=Q2B}
C {lab_pin.sym} 1520 740 0 1 {name=l_MC2N_1520_740 lab=VSS}
T {L 6, weak coupling for rule 2} 1560 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MC2P
W=0.42
L=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 930 0 1 {name=l_MC2P_320_930 lab=QB}
C {lab_pin.sym} 280 900 0 0 {name=l_MC2P_280_900 lab=VSS}
C {lab_pin.sym} 320 870 0 1 {name=l_MC2P_320_870 lab=Q2B}
C {lab_pin.sym} 320 900 0 1 {name=l_MC2P_320_900 lab=VDD}
T {L 6, weak coupling for rule 2} 360 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 900 0 0 {name=MK1P
W=0.42
L=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 930 0 1 {name=l_MK1P_720_930 lab=Q}
C {lab_pin.sym} 680 900 0 0 {name=l_MK1P_680_900 lab=Q2B}
C {lab_pin.sym} 720 870 0 1 {name=l_MK1P_720_870 lab=VDD}
C {lab_pin.sym} 720 900 0 1 {name=l_MK1P_720_900 lab=VDD}
T {L 6, weak keeper for rule 1} 760 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 900 0 0 {name=MK1N
W=0.42
L=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 870 0 1 {name=l_MK1N_1120_870 lab=Q}
C {lab_pin.sym} 1080 900 0 0 {name=l_MK1N_1080_900 lab=Q2B}
C {lab_pin.sym} 1120 930 0 1 {name=l_MK1N_1120_930 lab=VSS}
C {lab_pin.sym} 1120 900 0 1 {name=l_MK1N_1120_900 lab=VSS}
T {L 6, weak keeper for rule 1} 1160 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 900 0 0 {name=MK2P
W=0.42
L=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 930 0 1 {name=l_MK2P_1520_930 lab=QB}
C {lab_pin.sym} 1480 900 0 0 {name=l_MK2P_1480_900 lab=Q2}
C {lab_pin.sym} 1520 870 0 1 {name=l_MK2P_1520_870 lab=VDD}
C {lab_pin.sym} 1520 900 0 1 {name=l_MK2P_1520_900 lab=VDD}
T {L 6, weak keeper for rule 1} 1560 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1060 0 0 {name=MK2N
W=0.42
L=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1030 0 1 {name=l_MK2N_320_1030 lab=QB}
C {lab_pin.sym} 280 1060 0 0 {name=l_MK2N_280_1060 lab=Q2}
C {lab_pin.sym} 320 1090 0 1 {name=l_MK2N_320_1090 lab=VSS}
C {lab_pin.sym} 320 1060 0 1 {name=l_MK2N_320_1060 lab=VSS}
T {L 6, weak keeper for rule 1} 360 1080 0 0 0.2 0.2 {}
