* routed_small.v as sky130_fd_sc_hd cells
.subckt chrys_seq ICLK ENL GATE FILT READY SUPOK
+ VDD VSS
X_13_ ENL SUPOK VSS VSS VDD VDD clear_n sky130_fd_sc_hd__and2_1
Xlow_0___DFF_PN0_ ICLK clear_n clear_n VSS VSS VDD VDD low_0_ sky130_fd_sc_hd__dfrtp_1
Xoutput1 low_0_ VSS VSS VDD VDD GATE sky130_fd_sc_hd__buf_1
Xoutput2 low_0_ VSS VSS VDD VDD FILT sky130_fd_sc_hd__buf_1
Xtie VSS VSS VDD VDD tie_HI_open READY sky130_fd_sc_hd__conb_1
C1 clear_n VSS 0.75f
.ends
.subckt other A B
X1 A B VSS VSS VDD VDD Y sky130_fd_sc_hd__and2_1
.ends
