CHRYS duty cycle at 400 MHz on one mismatch sample
.include ../spice/chrys.spice

.param vctl=0.36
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
let target = 400e6
let gain = 0.78e9
let vnow = vctl
let vprev = 0
let fprev = 0
let step = 0
let fnow = 0
let duty_pct = 0

save v(clk) v(en)

* secant search on V(VCTRL), up to four runs; each run also reads one CLK cycle after 90 ns,
* with the filter engaged, and the search stops within 0.5% of 400 MHz
while step < 4
  alter @vcs[dc] = vnow
  tran 20p 100n
  meas tran ta when v(clk)=$&vhalf rise=1 td=72n
  meas tran tb when v(clk)=$&vhalf rise=7 td=72n
  let fnow = 6/(tb - ta)
  meas tran trise when v(clk)=$&vhalf rise=1 td=90n
  meas tran tfall when v(clk)=$&vhalf fall=1 td=$&trise
  meas tran tnext when v(clk)=$&vhalf rise=1 td=$&tfall
  let duty_pct = 100*(tfall - trise)/(tnext - trise)
  echo "search: V(VCTRL) = $&vnow f = $&fnow duty = $&duty_pct"
  if abs(fnow - target) < 0.005*target
    break
  end
  if step > 0
    if abs(vnow - vprev) > 2e-3
      let gain = (fnow - fprev)/(vnow - vprev)
    end
  end
  let vprev = vnow
  let fprev = fnow
  let vnow = vnow + (target - fnow)/gain
  let step = step + 1
end

if abs(fnow - target) > 0.01*target
  echo "error: the search ended at $&fnow Hz, more than 1% from 400 MHz"
  quit 1
end
let freq_mhz = fnow*1e-6
echo "freq_mhz = $&freq_mhz"
echo "duty_pct = $&duty_pct"
.endc
.end
