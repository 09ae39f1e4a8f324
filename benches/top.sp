CHRYS at 400 MHz: settling from EN, duty cycle, power and swing
.include ../spice/chrys.spice

.param dctl=0.97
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
set filt = xchrys.xbias.vf

* search state lives in the constants plot
let target = 400e6
let gain = 1.2e9
let dnow = 0.97
let dprev = 0
let fprev = 0
let step = 0
let settle = 0
let edges = vector(400)

save v(clk) v(en) v(vctrl) v($filt) i(vdd)

* secant search on the drop D
* Every run is corrected for the kick that EN gives the filtered control,
* because that error decays with about 2.2 us and would bias the search.
while step < 5
  alter @vdrop[dc] = dnow
  tran 5p 70n
  meas tran ta when v(clk)=$&vhalf rise=1 td=35n
  meas tran tb when v(clk)=$&vhalf rise=7 td=35n
  meas tran filtered avg v($filt) from=$&ta to=$&tb
  meas tran control avg v(vctrl) from=$&ta to=$&tb
  let fnow = 6/(tb - ta) + gain*(filtered - control)
  if step > 0
    if abs(dnow - dprev) > 5e-3
      let gain = (fnow - fprev)/(dnow - dprev)
    end
  end
  let dprev = dnow
  let fprev = fnow
  let dnow = dnow + (target - fnow)/gain
  if dnow > 1.4
    let dnow = 1.4
  end
  if dnow < 0.6
    let dnow = 0.6
  end
  echo "search: D = $&dprev f = $&fnow gain = $&gain"
  let step = step + 1
end

* settling run, 250 ns from EN
alter @vdrop[dc] = dnow
tran 5p 255n
meas tran ten when v(en)=$&vhalf rise=1
meas tran tlast when v(clk)=$&vhalf rise=last
let count = 0
let k = 1
let edge = 0
while edge < tlast
  meas tran edge when v(clk)=$&vhalf rise=$&k
  let edges[count] = edge
  let count = count + 1
  let k = k + 1
end

* reference period, the filtered control taken to its steady value
let first = count - 21
let tstart = edges[first]
meas tran filtered avg v($filt) from=$&tstart to=$&tlast
meas tran control avg v(vctrl) from=$&tstart to=$&tlast
let ferror = filtered - control
let fsettled = 20/(tlast - tstart) + gain*ferror
let tref = 1/fsettled

* A clock that is good from its first edge is counted as settled at the end of its first period.
let settle = edges[1] - ten
let k = 0
while k < count - 1
  let period = edges[k+1] - edges[k]
  if abs(period - tref) > 0.01*tref
    let settle = edges[k+1] - ten
  end
  let k = k + 1
end

* duty, power and swing over the last periods
let last = count - 2
let trise = edges[last]
let tnext = edges[last+1]
meas tran tfall when v(clk)=$&vhalf fall=1 td=$&trise
meas tran idd avg i(vdd) from=$&tstart to=$&tlast
* swing from mid-phase levels, so overshoot past the rails never counts
let tmidhigh = (trise + tfall)/2
let tmidlow = (tfall + tnext)/2
meas tran clkhigh find v(clk) at=$&tmidhigh
meas tran clklow find v(clk) at=$&tmidlow

let settle_ns = settle*1e9
let duty_pct = 100*(tfall - trise)/(tnext - trise)
let power_mw = -idd*vsupply*1e3
let swing_pct = 100*(clkhigh - clklow)/vsupply
let filter_error_mv = ferror*1e3
let freq_mhz = fsettled*1e-6
let gain_ghz_per_v = gain*1e-9
let drop_v = dnow
echo "drop_v = $&drop_v"
echo "freq_mhz = $&freq_mhz"
echo "gain_ghz_per_v = $&gain_ghz_per_v"
echo "filter_error_mv = $&filter_error_mv"
echo "settle_ns = $&settle_ns"
echo "duty_pct = $&duty_pct"
echo "power_mw = $&power_mw"
echo "swing_pct = $&swing_pct"
.endc
.end
