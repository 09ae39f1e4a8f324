CHRYS start-up at both ends of the control span and after a supply ramp
.include ../spice/chrys.spice

.param vslow=0.10 vfast=0.65
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
.csparam vslow={vslow}
.csparam vfast={vfast}

* supplies, the reference and EN driver on their own
VDD VDD 0 pwl(0 {vdd} 1 {vdd})
VAUX VAUX 0 pwl(0 {vdd} 1 {vdd})
VREFS VREFS 0 {vdd}

IREF VREFS IREF 20u
RREF VREFS IREF 10meg
CREF VREFS IREF 0.2p

* The control source sits on VSS and never goes below it.
VCS VCS 0 pwl(0 {vslow} 1 {vslow})
RCTRL VCS VCTRL 10k

VENB ENB 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
XEN ENB 0 0 VAUX VAUX EN sky130_fd_sc_hd__inv_1

xchip VDD 0 EN IREF VCTRL CLK READY chrys
* The clock-gating latch can rest either way in an operating point with EN low, and with ENL high the bias
* would already run, so every run starts from the chip cold.
.ic v(xchip.enl)=0
CLOAD CLK 0 100f
CREADY READY 0 5f

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.control
set num_threads=1
let vhigh = 0.9*vsupply
let vlow = 0.1*vsupply
let start = 0
let run = 0
let control = vector(2)
let control[0] = vslow
let control[1] = vfast
* the slow end settles in up to 150 ns, the fast end in up to 55 ns, and each needs 20 periods after it
let tstop = vector(2)
let tstop[0] = 350n
let tstop[1] = 200n
let fend = vector(2)
let duty = vector(2)
let settle = vector(2)
let edges = vector(800)
let ramp_start = 0
let k = 0
let edge = 0
let vset = 0

save v(clk) v(en) v(vdd) v(xchip.filt) v(xchip.gate)

* EN at each span end
* The slow end needs 16 cycles before FILT and 20 more for the reference.
while run < 2
  let vset = control[run]
  alter @vcs[pwl] = [ 0 $&vset 1 $&vset ]
  let tend = tstop[run]
  tran 20p $&tend
  meas tran tenable when v(en)=$&vhalf rise=1
  * a clock that never starts counts as one second
  let tcycle = 1
  meas tran thigh when v(clk)=$&vhigh rise=1 td=$&tenable
  meas tran tlow when v(clk)=$&vlow fall=1 td=$&thigh
  meas tran tcycle when v(clk)=$&vhigh rise=1 td=$&tlow
  if tcycle - tenable > start
    let start = tcycle - tenable
  end

  let tfilt = 1
  meas tran tfilt when v(xchip.filt)=$&vhalf rise=1
  meas tran tlast when v(clk)=$&vhalf rise=last
  let k = 1
  let edge = 0
  while edge < tlast
    meas tran edge when v(clk)=$&vhalf rise=$&k
    let edges[k - 1] = edge
    let k = k + 1
  end
  let count = k - 1

  * reference period: the last 20, all after FILT's rise
  let tstart = edges[count - 21]
  if tstart < tfilt + 5e-9
    echo "error: fewer than 20 periods after FILT"
    quit 1
  end
  let tref = (tlast - tstart)/20
  let fend[run] = 1/tref

  let settle[run] = edges[1] - tenable
  let k = 0
  while k < count - 1
    let period = edges[k + 1] - edges[k]
    if abs(period - tref) > 0.01*tref
      let settle[run] = edges[k + 1] - tenable
    end
    let k = k + 1
  end

  let trise = edges[count - 2]
  meas tran tfall when v(clk)=$&vhalf fall=1 td=$&trise
  let duty[run] = 100*(tfall - trise)/(tlast - trise)
  let run = run + 1
end

* supply ramp with EN high, at the slow end
* The control source rises with its own supply until it reaches its value.
let tcontrol = 1e-6*vslow/vsupply
alter @vcs[pwl] = [ 0 0 $&tcontrol $&vslow 1 $&vslow ]
alter @venb[pwl] = [ 0 0 1 0 ]
alter @vdd[pwl] = [ 0 0 1e-6 $&vsupply ]
alter @vaux[pwl] = [ 0 0 1e-6 $&vsupply ]
* a start-up time needs no fine period, so the ramp run takes steps of up to 50 ps
tran 20p 1.1u 0 50p
let tcycle = 1
meas tran thigh when v(clk)=$&vhigh rise=1 td=1e-6
meas tran tlow when v(clk)=$&vlow fall=1 td=$&thigh
meas tran tcycle when v(clk)=$&vhigh rise=1 td=$&tlow

* The logic can glitch below about 0.7 V, so the last rises count.
let tgate = 0
let tfilt = 0
meas tran tgate when v(xchip.gate)=$&vhalf rise=last
meas tran tfilt when v(xchip.filt)=$&vhalf rise=last
meas tran vgate find v(vdd) at=$&tgate
meas tran vfilt find v(vdd) at=$&tfilt
let ramp_start = tcycle - 1e-6
if ramp_start > start
  let start = ramp_start
end

let start_ns = start*1e9
let ramp_start_ns = ramp_start*1e9
let ramp_gate_vdd_v = vgate
let ramp_filt_vdd_v = vfilt
let settle_slow_ns = settle[0]*1e9
let settle_fast_ns = settle[1]*1e9
let duty_slow_pct = duty[0]
let duty_fast_pct = duty[1]
let f_slow_mhz = fend[0]*1e-6
let f_fast_mhz = fend[1]*1e-6
echo "f_slow_mhz = $&f_slow_mhz"
echo "f_fast_mhz = $&f_fast_mhz"
echo "ramp_start_ns = $&ramp_start_ns"
echo "ramp_gate_vdd_v = $&ramp_gate_vdd_v"
echo "ramp_filt_vdd_v = $&ramp_filt_vdd_v"
echo "start_ns = $&start_ns"
echo "settle_slow_ns = $&settle_slow_ns"
echo "settle_fast_ns = $&settle_fast_ns"
echo "duty_slow_pct = $&duty_slow_pct"
echo "duty_fast_pct = $&duty_fast_pct"
.endc
.end
