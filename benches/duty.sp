CHRYS duty cycle at 400 MHz on one mismatch sample
.include ../spice/chrys.spice

.param dctl=0.974
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}

* supplies, the reference and EN driver on their own
VDD VDD 0 {vdd}
VAUX VAUX 0 {vdd}
VREFS VREFS 0 {vdd}

IREF VREFS IREF 20u
RREF VREFS IREF 10meg
CREF VREFS IREF 0.2p

VDROP VDD VCS {dctl}
RCTRL VCS VCTRL 10k

VENB ENB 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
XEN ENB 0 0 VAUX VAUX EN sky130_fd_sc_hd__inv_1

XCHRYS VDD 0 EN IREF VCTRL CLK chrys
CLOAD CLK 0 100f

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.control
set num_threads=1
let target = 400e6
let gain = 0.93e9
let dnow = 0.974
let dprev = 0
let fprev = 0
let step = 0

save v(clk) v(en)

* three-step search on the drop D
while step < 3
  alter @vdrop[dc] = dnow
  tran 5p 70n
  meas tran ta when v(clk)=$&vhalf rise=1 td=35n
  meas tran tb when v(clk)=$&vhalf rise=7 td=35n
  let fnow = 6/(tb - ta)
  if step > 0
    if abs(dnow - dprev) > 2e-3
      let gain = (fnow - fprev)/(dnow - dprev)
    end
  end
  let dprev = dnow
  let fprev = fnow
  let dnow = dnow + (target - fnow)/gain
  echo "search: D = $&dprev f = $&fnow"
  let step = step + 1
end

alter @vdrop[dc] = dnow
tran 5p 85n
meas tran trise when v(clk)=$&vhalf rise=1 td=75n
meas tran tfall when v(clk)=$&vhalf fall=1 td=$&trise
meas tran tnext when v(clk)=$&vhalf rise=1 td=$&tfall
let duty_pct = 100*(tfall - trise)/(tnext - trise)
let freq_mhz = 1e-6/(tnext - trise)
echo "freq_mhz = $&freq_mhz"
echo "duty_pct = $&duty_pct"
.endc
.end
