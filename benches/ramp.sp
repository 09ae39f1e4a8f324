CHRYS on a 100 us supply ramp with EN high
.include ../spice/chrys.spice

.param vset=0.31
.csparam vhalf={vdd/2}

* EN is tied to the ramping supply, and the reference current comes from it too
VDD VDD 0 pwl(0 0 100u {vdd})
IREF VDD IREF 20u
RREF VDD IREF 10meg
VCS VCS 0 {vset}
RCTRL VCS VCTRL 10k

xchip VDD 0 VDD IREF VCTRL CLK READY chrys
CLOAD CLK 0 100f
CREADY READY 0 5f

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.control
set num_threads=1
save v(vdd) v(clk) v(ready) v(xchip.gate) v(xchip.filt)
tran 100p 100.4u 0 50p

* supply level at each sequencer output; an output that never rises reads 0 V
let tgate = 0
let tfilt = 0
let tready = 0
meas tran tgate when v(xchip.gate)=$&vhalf rise=1
meas tran tfilt when v(xchip.filt)=$&vhalf rise=1
meas tran tready when v(ready)=$&vhalf rise=1
meas tran vdd_gate_v find v(vdd) at=$&tgate
meas tran vdd_filt_v find v(vdd) at=$&tfilt
meas tran vdd_ready_v find v(vdd) at=$&tready

* period at READY's rise against the period after the ramp
meas tran ready_first when v(clk)=$&vhalf rise=1 td=$&tready
meas tran ready_last when v(clk)=$&vhalf rise=11 td=$&tready
meas tran end_first when v(clk)=$&vhalf rise=1 td=100.1u
meas tran end_last when v(clk)=$&vhalf rise=41 td=100.1u
let f_end_mhz = 40/(end_last - end_first)/1e6
let ready_error_pct = 100*((ready_last - ready_first)/10/((end_last - end_first)/40) - 1)
print vdd_gate_v vdd_filt_v vdd_ready_v f_end_mhz ready_error_pct
.endc
.end
