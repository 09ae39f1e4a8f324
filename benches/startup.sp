CHRYS start-up at both ends of the control span and after a supply ramp
.include ../spice/chrys.spice

.param dslow=0.90 dfast=1.22
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
.csparam dslow={dslow}
.csparam dfast={dfast}

* supplies, the reference and EN driver on their own
VDD VDD 0 pwl(0 {vdd} 1 {vdd})
VAUX VAUX 0 pwl(0 {vdd} 1 {vdd})
VREFS VREFS 0 {vdd}

IREF VREFS IREF 20u
RREF VREFS IREF 10meg
CREF VREFS IREF 0.2p

* A real control source cannot go below VSS, so it is clamped there while VDD ramps.
BDROP VCS 0 v = max(v(VDD) - dset, 0)
RCTRL VCS VCTRL 10k
.param dset={dslow}

VENB ENB 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
XEN ENB 0 0 VAUX VAUX EN sky130_fd_sc_hd__inv_1

XCHRYS VDD 0 EN IREF VCTRL CLK chrys
CLOAD CLK 0 100f

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.control
set num_threads=1
set filt = xchrys.xbias.vf
let vhigh = 0.9*vsupply
let vlow = 0.1*vsupply
let start = 0
let run = 0
let drop = vector(2)
let drop[0] = dslow
let drop[1] = dfast
let fend = vector(2)
let ferror = vector(2)
let duty = vector(2)
let count = vector(2)
let ten = vector(2)
let edges = vector(800)
let settle = vector(2)
let ramp_start = 0
let gain = 0
let first = 0
let last = 0
let k = 0
let edge = 0

save v(clk) v(en) v(vctrl) v($filt) v(vdd)

* EN at each span end
while run < 2
  let dset = drop[run]
  alterparam dset = $&dset
  reset
  tran 5p 205n
  meas tran tenable when v(en)=$&vhalf rise=1
  meas tran thigh when v(clk)=$&vhigh rise=1 td=$&tenable
  meas tran tlow when v(clk)=$&vlow fall=1 td=$&thigh
  meas tran tcycle when v(clk)=$&vhigh rise=1 td=$&tlow
  if tcycle - tenable > start
    let start = tcycle - tenable
  end
  let ten[run] = tenable

  meas tran tlast when v(clk)=$&vhalf rise=last
  let k = 1
  let edge = 0
  let first = 400*run
  while edge < tlast
    meas tran edge when v(clk)=$&vhalf rise=$&k
    let edges[first + k - 1] = edge
    let k = k + 1
  end
  let count[run] = k - 1

  let last = first + k - 2
  let tstart = edges[last - 20]
  meas tran filtered avg v($filt) from=$&tstart to=$&tlast
  meas tran control avg v(vctrl) from=$&tstart to=$&tlast
  let ferror[run] = filtered - control
  let fend[run] = 20/(tlast - tstart)
  let trise = edges[last - 1]
  meas tran tfall when v(clk)=$&vhalf fall=1 td=$&trise
  let duty[run] = 100*(tfall - trise)/(tlast - trise)
  let run = run + 1
end

* settling against the period at the steady filtered control
* The local gain is taken as the span's mean gain, because the correction
* it scales is only a few tenths of a percent.
let gain = (fend[1] - fend[0])/(dfast - dslow)
let run = 0
while run < 2
  let tref = 1/(fend[run] + gain*ferror[run])
  let first = 400*run
  let settle[run] = edges[first + 1] - ten[run]
  let k = 0
  while k < count[run] - 1
    let period = edges[first + k + 1] - edges[first + k]
    if abs(period - tref) > 0.01*tref
      let settle[run] = edges[first + k + 1] - ten[run]
    end
    let k = k + 1
  end
  let run = run + 1
end

* supply ramp with EN high, from the slow end
alterparam dset = $&dslow
reset
alter @venb[pwl] = [ 0 0 1 0 ]
alter @vdd[pwl] = [ 0 0 1e-6 $&vsupply ]
alter @vaux[pwl] = [ 0 0 1e-6 $&vsupply ]
tran 5p 1.1u
meas tran thigh when v(clk)=$&vhigh rise=1 td=1e-6
meas tran tlow when v(clk)=$&vlow fall=1 td=$&thigh
meas tran tcycle when v(clk)=$&vhigh rise=1 td=$&tlow
meas tran vctrlmin min v(vctrl)
let ramp_start = tcycle - 1e-6
if ramp_start > start
  let start = ramp_start
end

let start_ns = start*1e9
let ramp_start_ns = ramp_start*1e9
let settle_slow_ns = settle[0]*1e9
let settle_fast_ns = settle[1]*1e9
let duty_slow_pct = duty[0]
let duty_fast_pct = duty[1]
let f_slow_mhz = fend[0]*1e-6
let f_fast_mhz = fend[1]*1e-6
let vctrl_min_v = vctrlmin
echo "f_slow_mhz = $&f_slow_mhz"
echo "f_fast_mhz = $&f_fast_mhz"
echo "ramp_start_ns = $&ramp_start_ns"
echo "vctrl_min_v = $&vctrl_min_v"
echo "start_ns = $&start_ns"
echo "settle_slow_ns = $&settle_slow_ns"
echo "settle_fast_ns = $&settle_fast_ns"
echo "duty_slow_pct = $&duty_slow_pct"
echo "duty_fast_pct = $&duty_fast_pct"
.endc
.end
