* Lone kit capacitors with no restoring device, so Qcrit is C VDD / 2 (the test adds models and strikes)
.param vdd=1.8
VDD vdd 0 {vdd}

* 2 fF/um2 over (W + 0.15) (L + 0.15): 8.0 fF, 16.2 fF and 8.0 fF at tt
XCsmall small 0 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XClarge large 0 sky130_fd_pr__cap_mim_m3_1 W=2.7 L=2.7
XClow low 0 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
.ic v(small)={vdd} v(large)={vdd} v(low)=0
