* hand-written column cells with extractor-style storage nets, for the write bench
.subckt bitcell BL BLB WL VDD VSS
X0 VDD a_330_80# a_n330_80# VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X1 VSS a_330_80# a_n330_80# VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
X2 a_330_80# a_n330_80# VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 BLB WL a_330_80# VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X4 a_n330_80# WL BL VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 as=0.2 ps=1.8
X5 a_330_80# a_n330_80# VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
Cw0 BL BLB 8.4e-17
Cw1 WL a_n330_80# 4.6e-17
.ends bitcell

.subckt precharge BL BLB PCHB VDD
X0 BL PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.25 pd=2.0
X1 BLB PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X2 BL PCHB BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.25 pd=2.0
.ends precharge

.subckt write_driver BL BLB WE D VDD VSS
X0 a_10_10# D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X1 a_10_10# D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 BL a_10_10# a_40_10# VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.3 pd=2.6
X3 a_40_10# WE VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
X4 BLB D a_70_10# VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
X5 a_70_10# WE VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
.ends write_driver
