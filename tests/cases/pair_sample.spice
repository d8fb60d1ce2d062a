* hand-written sample of the Hdl21 netlist layout, for the parser test
.SUBCKT pair_sample
+ DA GA S VSS
xMA
+ DA GA S VSS
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2.5' l='0.35' nf='2'
.ENDS
