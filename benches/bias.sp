CHRYS bias block alone: V-to-I accuracy and bias levels at mid-span
.include ../spice/chrys.spice

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* IOTA as the mirror sinks it, EN and FILT high, control at mid-span
iiota iota 0 80u
venable en 0 {vdd}
vfilter filt 0 {vdd}
vcontrol vctrl 0 0.375

xbias vctrl iota en filt vbnr vbpr rep rep vr vr vdd vss chrys_bias

.control
set num_threads=1
op
let a2_offset_mv = abs(v(vr) - v(vctrl)) * 1000
let vci_v = v(xbias.vci)
let vbnr_v = v(vbnr)
let vbpr_v = v(vbpr)
let rep_v = v(rep)
print a2_offset_mv vci_v vbnr_v vbpr_v rep_v
.endc
.end
