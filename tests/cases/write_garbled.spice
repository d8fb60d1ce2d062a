* hand-written bitcell cut off mid-line, for the write bench
.subckt bitcell BL BLB WL VDD VSS
X0 VDD qb q VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X1 VSS qb q VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
X2 qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X4 q WL sky130_fd_pr__nfet_01v8 w=0.55
