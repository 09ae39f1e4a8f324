CHRYS control span bench
.include ../spice/chrys.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param dslow=0.90 dfast=1.22
.param dctrl=dslow

* supplies and reference
vsupply vdd 0 {vdd}
vground vss 0 0
vrefsupply vref 0 {vdd}
iref vref iref 20u
rref vref iref 10meg
cref iref 0 0.2p

* enable from a kit inverter, rising at 2 ns
venable enb 0 pulse({vdd} 0 2n 100p 100p 1 2)
xinv enb vss vss vdd vdd en sky130_fd_sc_hd__inv_1

* control source hung on VDD
vcontrol vdd vsource {dctrl}
rcontrol vsource vctrl 10k

xchip vdd vss en iref vctrl clk chrys
cload clk 0 100f

.control
set num_threads=1
save v(xchip.p3) v(xchip.n3) v(xchip.p0) v(xchip.xbias.vf) v(xchip.xring.xstage0.tail) v(xchip.xring.xstage1.tail) v(xchip.xring.xstage2.tail) v(xchip.xring.xstage3.tail)

* slow end
alterparam dctrl=dslow
reset
tran 20p 120n
meas tran slow_first when v(xchip.p3)=v(xchip.n3) rise=1 td=60n
meas tran slow_last when v(xchip.p3)=v(xchip.n3) rise=6 td=60n
let f_slow_mhz = 5/(slow_last-slow_first)/1e6
print f_slow_mhz
meas tran slow_low min v(xchip.p0) from=60n to=120n
meas tran slow_vf avg v(xchip.xbias.vf) from=60n to=120n
let low_slow_mv = 1000*(slow_low-slow_vf)
print low_slow_mv
meas tran slow_tail0 min v(xchip.xring.xstage0.tail) from=60n to=120n
meas tran slow_tail1 min v(xchip.xring.xstage1.tail) from=60n to=120n
meas tran slow_tail2 min v(xchip.xring.xstage2.tail) from=60n to=120n
meas tran slow_tail3 min v(xchip.xring.xstage3.tail) from=60n to=120n
let tail_vds_min_v = slow_tail0
foreach stage slow_tail1 slow_tail2 slow_tail3
  if $stage < tail_vds_min_v
    let tail_vds_min_v = $stage
  end
end
set slow_tail = "$&tail_vds_min_v"

* fast end
alterparam dctrl=dfast
reset
tran 20p 120n
meas tran fast_first when v(xchip.p3)=v(xchip.n3) rise=1 td=60n
meas tran fast_last when v(xchip.p3)=v(xchip.n3) rise=6 td=60n
let f_fast_mhz = 5/(fast_last-fast_first)/1e6
print f_fast_mhz
meas tran fast_low min v(xchip.p0) from=60n to=120n
meas tran fast_vf avg v(xchip.xbias.vf) from=60n to=120n
let low_fast_mv = 1000*(fast_low-fast_vf)
print low_fast_mv
meas tran fast_tail0 min v(xchip.xring.xstage0.tail) from=60n to=120n
meas tran fast_tail1 min v(xchip.xring.xstage1.tail) from=60n to=120n
meas tran fast_tail2 min v(xchip.xring.xstage2.tail) from=60n to=120n
meas tran fast_tail3 min v(xchip.xring.xstage3.tail) from=60n to=120n
let tail_vds_min_v = $slow_tail
foreach stage fast_tail0 fast_tail1 fast_tail2 fast_tail3
  if $stage < tail_vds_min_v
    let tail_vds_min_v = $stage
  end
end
print tail_vds_min_v
.endc
.end
