v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {11T-NOR reference cell at minimum size, for the Qcrit ratio} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=WL}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=BL}
C {iopin.sym} 0 -160 0 0 {name=p3 lab=BLB}
C {iopin.sym} 0 -140 0 0 {name=p4 lab=SL}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=SLB}
C {iopin.sym} 0 -100 0 0 {name=p6 lab=ML}
C {iopin.sym} 0 -80 0 0 {name=p7 lab=VDD}
C {iopin.sym} 0 -60 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MP1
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
C {lab_pin.sym} 320 130 0 1 {name=l_MP1_320_130 lab=Q}
C {lab_pin.sym} 280 100 0 0 {name=l_MP1_280_100 lab=QB}
C {lab_pin.sym} 320 70 0 1 {name=l_MP1_320_70 lab=VDD}
C {lab_pin.sym} 320 100 0 1 {name=l_MP1_320_100 lab=VDD}
T {min, reference} 360 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MN1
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
C {lab_pin.sym} 720 70 0 1 {name=l_MN1_720_70 lab=Q}
C {lab_pin.sym} 680 100 0 0 {name=l_MN1_680_100 lab=QB}
C {lab_pin.sym} 720 130 0 1 {name=l_MN1_720_130 lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=l_MN1_720_100 lab=VSS}
T {min, reference} 760 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MP2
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
C {lab_pin.sym} 1120 130 0 1 {name=l_MP2_1120_130 lab=QB}
C {lab_pin.sym} 1080 100 0 0 {name=l_MP2_1080_100 lab=Q}
C {lab_pin.sym} 1120 70 0 1 {name=l_MP2_1120_70 lab=VDD}
C {lab_pin.sym} 1120 100 0 1 {name=l_MP2_1120_100 lab=VDD}
T {min, reference} 1160 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MN2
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
C {lab_pin.sym} 1520 70 0 1 {name=l_MN2_1520_70 lab=QB}
C {lab_pin.sym} 1480 100 0 0 {name=l_MN2_1480_100 lab=Q}
C {lab_pin.sym} 1520 130 0 1 {name=l_MN2_1520_130 lab=VSS}
C {lab_pin.sym} 1520 100 0 1 {name=l_MN2_1520_100 lab=VSS}
T {min, reference} 1560 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MA1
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
C {lab_pin.sym} 320 230 0 1 {name=l_MA1_320_230 lab=BL}
C {lab_pin.sym} 280 260 0 0 {name=l_MA1_280_260 lab=WL}
C {lab_pin.sym} 320 290 0 1 {name=l_MA1_320_290 lab=Q}
C {lab_pin.sym} 320 260 0 1 {name=l_MA1_320_260 lab=VSS}
T {min, reference} 360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 260 0 0 {name=MA2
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
C {lab_pin.sym} 720 230 0 1 {name=l_MA2_720_230 lab=BLB}
C {lab_pin.sym} 680 260 0 0 {name=l_MA2_680_260 lab=WL}
C {lab_pin.sym} 720 290 0 1 {name=l_MA2_720_290 lab=QB}
C {lab_pin.sym} 720 260 0 1 {name=l_MA2_720_260 lab=VSS}
T {min, reference} 760 280 0 0 0.2 0.2 {}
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
T {min, reference} 1160 280 0 0 0.2 0.2 {}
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
T {min, reference} 1560 280 0 0 0.2 0.2 {}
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
T {min, reference} 360 440 0 0 0.2 0.2 {}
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
T {min, reference} 760 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 420 0 0 {name=MPD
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
C {lab_pin.sym} 1120 390 0 1 {name=l_MPD_1120_390 lab=ML}
C {lab_pin.sym} 1080 420 0 0 {name=l_MPD_1080_420 lab=MM}
C {lab_pin.sym} 1120 450 0 1 {name=l_MPD_1120_450 lab=VSS}
C {lab_pin.sym} 1120 420 0 1 {name=l_MPD_1120_420 lab=VSS}
T {min, reference} 1160 440 0 0 0.2 0.2 {}
