* decoder column, its row decoders only, device sizes as in the schematic
* but without the netlister's area expressions
.subckt row_decoder X0 X1 X2 X3 CLKF PCH WLEN_L WLENB_L WLEN_R WLENB_R LWL_L LWL_R VDD VSS
xMPRE NOR PCH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xMKEEP NOR NORB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
xMA0 NOR X0 FOOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xMA1 NOR X1 FOOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xMA2 NOR X2 FOOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xMA3 NOR X3 FOOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xMFOOT FOOT CLKF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
xMINVN NORB NOR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xMINVP NORB NOR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
xMDPL LWL_L NORB WLEN_L VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35
xMDNL LWL_L NORB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xMRNL LWL_L WLENB_L VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xMDPR LWL_R NORB WLEN_R VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35
xMDNR LWL_R NORB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xMRNR LWL_R WLENB_R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends row_decoder

.subckt decoder_column A0 A1 A2 A3 A4 CLK LWL_L0 LWL_L1 LWL_L2 LWL_L3 LWL_L4 LWL_L5 LWL_L6 LWL_L7 LWL_L8 LWL_L9 LWL_L10 LWL_L11 LWL_L12 LWL_L13 LWL_L14 LWL_L15 LWL_R0 LWL_R1 LWL_R2 LWL_R3 LWL_R4 LWL_R5 LWL_R6 LWL_R7 LWL_R8 LWL_R9 LWL_R10 LWL_R11 LWL_R12 LWL_R13 LWL_R14 LWL_R15 VDD VSS
xXROW0 LA0 LA1 LA2 LA3 CLKF PCH WLEN_L WLENB_L WLEN_R WLENB_R LWL_L0 LWL_R0 VDD VSS row_decoder
xXROW1 LAB0 LA1 LA2 LA3 CLKF PCH WLEN_L WLENB_L WLEN_R WLENB_R LWL_L1 LWL_R1 VDD VSS row_decoder
xXROW2 LA0 LAB1 LA2 LA3 CLKF PCH WLEN_L WLENB_L WLEN_R WLENB_R LWL_L2 LWL_R2 VDD VSS row_decoder
xXROW3 LAB0 LAB1 LA2 LA3 CLKF PCH WLEN_L WLENB_L WLEN_R WLENB_R LWL_L3 LWL_R3 VDD VSS row_decoder
xXROW4 LA0 LA1 LAB2 LA3 CLKF PCH WLEN_L WLENB_L WLEN_R WLENB_R LWL_L4 LWL_R4 VDD VSS row_decoder
xXROW5 LAB0 LA1 LAB2 LA3 CLKF PCH WLEN_L WLENB_L WLEN_R WLENB_R LWL_L5 LWL_R5 VDD VSS row_decoder
xXROW6 LA0 LAB1 LAB2 LA3 CLKF PCH WLEN_L WLENB_L WLEN_R WLENB_R LWL_L6 LWL_R6 VDD VSS row_decoder
xXROW7 LAB0 LAB1 LAB2 LA3 CLKF PCH WLEN_L WLENB_L WLEN_R WLENB_R LWL_L7 LWL_R7 VDD VSS row_decoder
xXROW8 LA0 LA1 LA2 LAB3 CLKF PCH WLEN_L WLENB_L WLEN_R WLENB_R LWL_L8 LWL_R8 VDD VSS row_decoder
xXROW9 LAB0 LA1 LA2 LAB3 CLKF PCH WLEN_L WLENB_L WLEN_R WLENB_R LWL_L9 LWL_R9 VDD VSS row_decoder
xXROW10 LA0 LAB1 LA2 LAB3 CLKF PCH WLEN_L WLENB_L WLEN_R WLENB_R LWL_L10 LWL_R10 VDD VSS row_decoder
xXROW11 LAB0 LAB1 LA2 LAB3 CLKF PCH WLEN_L WLENB_L WLEN_R WLENB_R LWL_L11 LWL_R11 VDD VSS row_decoder
xXROW12 LA0 LA1 LAB2 LAB3 CLKF PCH WLEN_L WLENB_L WLEN_R WLENB_R LWL_L12 LWL_R12 VDD VSS row_decoder
xXROW13 LAB0 LA1 LAB2 LAB3 CLKF PCH WLEN_L WLENB_L WLEN_R WLENB_R LWL_L13 LWL_R13 VDD VSS row_decoder
xXROW14 LA0 LAB1 LAB2 LAB3 CLKF PCH WLEN_L WLENB_L WLEN_R WLENB_R LWL_L14 LWL_R14 VDD VSS row_decoder
xXROW15 LAB0 LAB1 LAB2 LAB3 CLKF PCH WLEN_L WLENB_L WLEN_R WLENB_R LWL_L15 LWL_R15 VDD VSS row_decoder
.ends decoder_column
