* hand-written sample in the form of a Magic extraction, for the balance check
.subckt balance_sample DA DB GA GB S VSS
X0 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.35
X1 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.35
Cw0 DA DB 3.0e-16
Cw1 DA VSS 0.9f
Cw2 DA S 120a
Cw3 DB VSS 9.05e-16
Cw4 DB S 1.1e-16
Cw5 DA__2 VSS 2e-18
Cw6 GA GB 3.1e-16
.ends balance_sample
