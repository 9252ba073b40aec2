* Stand-in bench fixtures: pass-through pins

.subckt bench_drv IN OUT VDD VSS
R1 IN OUT 1
.ends bench_drv

.subckt bench_load IN VDD VSS
R1 IN VSS 1e9
.ends bench_load
