* hand-written periphery without a bitcell, for the write bench
.subckt precharge BL BLB PCHB VDD
X0 BL PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X1 BLB PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X2 BL PCHB BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends precharge
