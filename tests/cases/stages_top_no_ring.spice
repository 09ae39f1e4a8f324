* CHRYS top level
.subckt chrys VDD VSS EN IREF VCTRL CLK READY
xmirror IREF ENL IOTA ID2S VDD VSS chrys_mirror
xbias VCTRL IOTA ENL FILT VBNR VBPR REP REP VR VR VDD VSS chrys_bias
xd2s P3 N3 ID2S EN GATE ENL ICLK DCLK VBD VDD VSS chrys_d2s
xsupply EN SUPOK VDD VSS chrys_supply
xseq ICLK ENL SUPOK GATE FILT READY VDD VSS chrys_seq
xdriver DCLK CLK VDD VSS chrys_driver
cwire_enl ENL VSS 10f
cwire_vbd VBD VSS 10f
cwire_dclk DCLK VSS 5f
cwire_iclk ICLK VSS 5f
cwire_filt FILT VSS 5f
cwire_gate GATE VSS 5f
cwire_supok SUPOK VSS 5f
.ends
