Decoder column bench: all 32 words at a 4 ns cycle, each local word line loaded by 8 bitcells
* ----------------------------------------------------------------------------
* decoder.sp    Decoder column through every word, setup and hold edges
* ----------------------------------------------------------------------------

* decoder.py writes three files beside this deck:
*   load.spice      the RC ladder of one local word line, wordline_load
*   column.spice    a ladder on each local word line, far ends FAR_L0 to
*                   FAR_R15, and the saved vectors with the NOR nodes, the
*                   enable lines and PCH that decoder.py traced in the netlist
*   stimulus.spice  CLK and A0 to A4 for the 32 words, with an address setup
*                   of 1.0 ns and a hold of 0.3 ns about each CLK rise
*
* Word-line load. Each local word line is 8 segments of met1, one for each
* bitcell that it crosses. A segment is 5.0 um long and 0.23 um wide,
* modelled by the kit's sky130_fd_pr__res_generic_m1, so its resistance
* follows the corner and temperature. Its far node carries one bitcell's
* share of the charge that 8 bitcells of SIGNOFF_NETLIST draw from WL rising
* 0 to VDD in 50 ps, with BL and BLB at VDD and the cells holding alternate
* data (wordline.sp, run at each corner), as a capacitor of that charge over
* VDD. Where the bitcell carries no wiring capacitance on WL (the schematic),
* each segment also gets the met1 line's capacitance to substrate from the
* area and perimeter values of the kit's Magic extraction rules at the
* corner's cap setting. An extracted bitcell has its own piece of word line
* in its capacitors already, so nothing is added for it.
.include header.spice
.include cells.spice
.include load.spice
.include stimulus.spice
.include column.spice

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

xdut A0 A1 A2 A3 A4 CLK
+ LWL_L0 LWL_L1 LWL_L2  LWL_L3  LWL_L4  LWL_L5  LWL_L6  LWL_L7
+ LWL_L8 LWL_L9 LWL_L10 LWL_L11 LWL_L12 LWL_L13 LWL_L14 LWL_L15
+ LWL_R0 LWL_R1 LWL_R2  LWL_R3  LWL_R4  LWL_R5  LWL_R6  LWL_R7
+ LWL_R8 LWL_R9 LWL_R10 LWL_R11 LWL_R12 LWL_R13 LWL_R14 LWL_R15
+ VDD VSS decoder_column

* The run ends 0.1 ns after the 33rd CLK rise, which closes the last cycle.
.control
set filetype=binary
tran 5p @STOP@ 0 @MAX_STEP@
write decoder.raw
quit
.endc

.end
