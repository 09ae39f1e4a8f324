CHRYS stop: EN falls at eight phases of one CLK period
.include ../spice/chrys.spice

.param vctl=0.35
.csparam vctl={vctl}
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}

* supplies, the reference and EN driver on their own
VDD VDD 0 {vdd}
VAUX VAUX 0 {vdd}
VREFS VREFS 0 {vdd}

IREF VREFS IREF 20u
RREF VREFS IREF 10meg
CREF VREFS IREF 0.2p

VCS VCS 0 {vctl}
RCTRL VCS VCTRL 10k

VENB ENB 0 pulse({vdd} 0 5n 100p 100p 1 2)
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
let minhigh = 1
let minlow = 1
let stuck = 0
let phase = 0
let period = 0
let reference = 0
let before = 0
let spacing = 0
let done = 0
let width = 0
let tstop = 0
let tend = 0
let stophigh = 1

save v(clk) v(en) v(xchip.iclk)

* Search on V(VCTRL) over the ungated clock ICLK from 80 ns, once FILT has risen and
* the period has settled at every corner, and stop within 1% or after three runs.
* The last run also gives the reference edge, the fourth CLK rise, and the CLK period
* just before it, which spaces the eight phases.
let target = 400e6
let gain = 0.75e9
let vnow = vctl
let vprev = 0
let fprev = 0
let step = 0
let fnow = 0
while done = 0
  alter @vcs[dc] = vnow
  tran 20p 98n
  meas tran ta when v(xchip.iclk)=$&vhalf rise=1 td=80n
  meas tran tb when v(xchip.iclk)=$&vhalf rise=5 td=80n
  let fnow = 4/(tb - ta)
  let period = (tb - ta)/4
  echo "search: V(VCTRL) = $&vnow f = $&fnow"
  let step = step + 1
  if abs(fnow - target) < 0.01*target
    let done = 1
  end
  if step > 2
    let done = 1
  end
  if done = 0
    if step > 1
      if abs(vnow - vprev) > 2e-3
        let gain = (fnow - fprev)/(vnow - vprev)
      end
    end
    let vprev = vnow
    let fprev = fnow
    let vnow = vnow + (target - fnow)/gain
  end
end
meas tran before when v(clk)=$&vhalf rise=3
meas tran reference when v(clk)=$&vhalf rise=4
let spacing = reference - before
let period_ns = period*1e9
let spacing_ns = spacing*1e9
echo "period_ns = $&period_ns"
echo "spacing_ns = $&spacing_ns"

* The ring restarts the same way after every EN, so a later fall of EN
* moves it along the CLK period.
while phase < 8
  let width = reference + phase*spacing/8 - 5.1e-9
  alter @venb[pulse] = [ $&vsupply 0 5e-9 1e-10 1e-10 $&width 1 ]
  let tstop = width + 8e-9
  tran 20p $&tstop
  meas tran tlast when v(clk)=$&vhalf rise=last
  let tend = tstop - 1e-10
  meas tran final find v(clk) at=$&tend
  if final > vhalf
    let stuck = stuck + 1
  end
  let k = 1
  let rising = 0
  while rising < tlast
    meas tran rising when v(clk)=$&vhalf rise=$&k
    meas tran falling when v(clk)=$&vhalf fall=1 td=$&rising
    if falling - rising < minhigh
      let minhigh = falling - rising
    end
    if rising > tlast - 1e-12
      if falling - rising < stophigh
        let stophigh = falling - rising
      end
    end
    if rising < tlast
      meas tran nextrise when v(clk)=$&vhalf rise=1 td=$&falling
      if nextrise - falling < minlow
        let minlow = nextrise - falling
      end
    end
    let k = k + 1
  end
  let phase = phase + 1
end

let min_high_ns = minhigh*1e9
let min_low_ns = minlow*1e9
let last_high_ns = stophigh*1e9
echo "stuck_high = $&stuck"
echo "min_high_ns = $&min_high_ns"
echo "min_low_ns = $&min_low_ns"
echo "last_high_ns = $&last_high_ns"
.endc
.end
