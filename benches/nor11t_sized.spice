* 11T-NOR reference with copy A's latch, access, compare and pull-down sizes

* Port order and node names are those of nor11t_cell, so the Qcrit bench strikes both in the same way.
* Junction areas follow the xschem symbols (0.29 um of diffusion beside each gate).

.subckt nor11t_sized WL BL BLB SL SLB ML VDD VSS

* latch pull-ups, 1.3 um as copy A's MPA1 and MPA2
XMP1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0
XMP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0

* latch pull-downs, 1.6 um as copy A's MNA1 and MNA2
XMN1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0.1812 nrs=0.1812 sa=0 sb=0 sd=0
XMN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0.1812 nrs=0.1812 sa=0 sb=0 sd=0

* access devices, 1.0 um as copy A's MXA1 and MXA2
XMA1 BL WL Q VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMA2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* compare transmission gates, minimum as in copy A
XMT1N SLB Q MM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMT1P SLB QB MM VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMT2N SL QB MM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMT2P SL Q MM VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0

* matchline pull-down, 0.7 um as copy A's MPD
XMPD ML MM VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0

* storage-node wiring of the drawn nor11t_cell, 3.05 and 3.11 fF in its extraction
* (signoff extract signoff/cam_unit.toml nor11t_cell, 2026-12-22); its ports are tied to rails in the bench
XCQ Q VSS sky130_fd_pr__cap_mim_m3_1 W=1.085 L=1.085 MF=1
XCQB QB VSS sky130_fd_pr__cap_mim_m3_1 W=1.097 L=1.097 MF=1

.ends nor11t_sized
