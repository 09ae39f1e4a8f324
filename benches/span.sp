CHRYS control span: frequency, swing and headroom at both ends
.include ../spice/chrys.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vslow=0.10 vfast=0.65
.param vset=vslow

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

* control source on VSS
vcontrol vsource 0 {vset}
rcontrol vsource vctrl 10k

xchip vdd vss en iref vctrl clk ready chrys
* The clock-gating latch can rest either way in an operating point with EN low, and with ENL high the bias
* would already run, so every run starts from the chip cold.
.ic v(xchip.enl)=0
cload clk 0 100f
cready ready 0 5f

.control
set num_threads=1
save v(vdd) v(xchip.p3) v(xchip.n3) v(xchip.p0) v(xchip.filt) v(xchip.xbias.vci) v(xchip.xbias.csa) v(xchip.xbias.csb) v(xchip.xbias.cso) v(xchip.xbias.csp) v(xchip.xring.tail0) v(xchip.xring.tail1) v(xchip.xring.tail2) v(xchip.xring.tail3)
let tail_vds_min_v = 10
let a2_tail_vds_min_v = 10
let ota_tail_vds_min_v = 10

foreach end 0 1
  * Each end is read over a window well after its slowest settling seen so far (about 150 ns at the slow end
  * at ss, -40 C, and 55 ns at the fast end), long enough for five periods.
  if $end = 0
    alterparam vset=vslow
    let tfrom = 200n
    let tstop = 300n
  else
    alterparam vset=vfast
    let tfrom = 120n
    let tstop = 140n
  end
  reset
  tran 20p $&tstop

  * A measure that finds nothing keeps its old value, so each starts from -1.
  let tfilt = -1
  let first = -1
  let last = -1
  meas tran tfilt when v(xchip.filt)=0.5*v(vdd) rise=1
  meas tran first when v(xchip.p3)=v(xchip.n3) rise=1 td=$&tfrom
  meas tran last when v(xchip.p3)=v(xchip.n3) rise=6 td=$&tfrom
  let running = 1
  if last < 0
    let running = 0
    echo "the ring does not oscillate in the window from $&tfrom s"
  else
    if tfilt < 0
      echo "error: FILT never rose"
      quit 1
    end
    if tfilt > tfrom
      echo "error: FILT rose at $&tfilt, after the measuring window's start"
      quit 1
    end
  end
  let f_mhz = 0
  if running = 1
    let f_mhz = 5/(last-first)/1e6
  end
  meas tran supply avg v(vdd) from=$&tfrom to=$&tstop
  meas tran vci avg v(xchip.xbias.vci) from=$&tfrom to=$&tstop
  meas tran low min v(xchip.p0) from=$&tfrom to=$&tstop
  let dint_v = supply - vci
  let low_mv = 1000*(low - vci)

  * ring tails at the crossing, and the amplifiers' tails
  meas tran tail0 min v(xchip.xring.tail0) from=$&tfrom to=$&tstop
  meas tran tail1 min v(xchip.xring.tail1) from=$&tfrom to=$&tstop
  meas tran tail2 min v(xchip.xring.tail2) from=$&tfrom to=$&tstop
  meas tran tail3 min v(xchip.xring.tail3) from=$&tfrom to=$&tstop
  foreach stage tail0 tail1 tail2 tail3
    if $stage < tail_vds_min_v
      let tail_vds_min_v = $stage
    end
  end
  meas tran csa avg v(xchip.xbias.csa) from=$&tfrom to=$&tstop
  meas tran csb avg v(xchip.xbias.csb) from=$&tfrom to=$&tstop
  meas tran cso avg v(xchip.xbias.cso) from=$&tfrom to=$&tstop
  meas tran csp avg v(xchip.xbias.csp) from=$&tfrom to=$&tstop
  foreach node csa csb
    if supply - $node < a2_tail_vds_min_v
      let a2_tail_vds_min_v = supply - $node
    end
  end
  foreach node cso csp
    if $node < ota_tail_vds_min_v
      let ota_tail_vds_min_v = $node
    end
  end

  * A stopped ring gives no slow-end figure, since 0 MHz would read as met; at the fast end it fails as it is.
  if $end = 0
    let f_slow_mhz = f_mhz
    let dint_slow_v = dint_v
    let low_slow_mv = low_mv
    if running = 1
      print f_slow_mhz
    end
    print dint_slow_v
    print low_slow_mv
  else
    let f_fast_mhz = f_mhz
    let dint_fast_v = dint_v
    let low_fast_mv = low_mv
    print f_fast_mhz
    print dint_fast_v
    print low_fast_mv
  end
end
print tail_vds_min_v
print a2_tail_vds_min_v
print ota_tail_vds_min_v
.endc
.end
