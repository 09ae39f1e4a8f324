* CHRYS top level
.subckt chrys VDD VSS EN IREF VCTRL CLK
xmirror IREF ENL IOTA ID2S VDD VSS chrys_mirror
xbias VCTRL IOTA ENL VBN VBP REP REP VDD VSS chrys_bias
xring P0 P1 P2 P3 N0 N1 N2 N3 VBN VBP VBD VDD VSS chrys_ring
xd2s P3 N3 ID2S EN ENL DCLK VBD VDD VSS chrys_d2s
xdriver DCLK CLK VDD VSS chrys_driver
cwire_enl ENL VSS 10f
cwire_vbd VBD VSS 10f
cwire_dclk DCLK VSS 5f
.ends
