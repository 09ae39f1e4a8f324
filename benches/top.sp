CHRYS at 400 MHz: settling from EN, duty cycle, power, swing, the filter step and rail excursions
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

* every port and the bias's inner nets, for the rail excursion
set railnodes = ( en iref vctrl clk ready xchip.enl xchip.iota xchip.id2s xchip.filt xchip.gate xchip.iclk xchip.dclk xchip.vbd xchip.vbnr xchip.vbpr xchip.rep xchip.vr xchip.p0 xchip.p1 xchip.p2 xchip.p3 xchip.n0 xchip.n1 xchip.n2 xchip.n3 xchip.xbias.vci xchip.xbias.vbn xchip.xbias.vbp xchip.xbias.csa xchip.xbias.cso )

* search state lives in the constants plot
let target = 400e6
let gain = 0.78e9
let vnow = vctl
let vprev = 0
let fprev = 0
let step = 0
let settle = 0
let edges = vector(400)

save v(clk) v(en) v(vctrl) v(ready) v(xchip.filt) v(xchip.vbnr) i(vdd)

* secant search on V(VCTRL), timed after FILT so the filter is engaged, to within 0.2% of 400 MHz
while step < 5
  alter @vcs[dc] = vnow
  tran 20p 150n
  let tfilt = 0
  meas tran tfilt when v(xchip.filt)=$&vhalf rise=1
  let tfrom = tfilt + 5e-9
  meas tran ta when v(clk)=$&vhalf rise=1 td=$&tfrom
  meas tran tb when v(clk)=$&vhalf rise=9 td=$&tfrom
  let fnow = 8/(tb - ta)
  echo "search: V(VCTRL) = $&vnow f = $&fnow gain = $&gain"
  if abs(fnow - target) < 0.002*target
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
  if vnow > 0.9
    let vnow = 0.9
  end
  if vnow < 0
    let vnow = 0
  end
  let step = step + 1
end

* settling run, 250 ns from EN
save $railnodes
alter @vcs[dc] = vnow
tran 20p 255n
* waveforms for the datasheet's settling plot (make plots)
set wr_singlescale
set wr_vecnames
wrdata top_wave.txt v(en) v(clk) v(xchip.filt) v(ready)
meas tran ten when v(en)=$&vhalf rise=1
meas tran tfilt when v(xchip.filt)=$&vhalf rise=1
let tready = 0
meas tran tready when v(ready)=$&vhalf rise=1
if tready = 0
  echo "error: READY never rose"
  quit 1
end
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

* The reference is the last 20 periods, all after FILT's rise, because the filter
* then holds the bias for microseconds.
let first = count - 21
let tstart = edges[first]
if tstart < tfilt + 5e-9
  echo "error: fewer than 20 periods after FILT"
  quit 1
end
let tref = (tlast - tstart)/20

let settle = edges[1] - ten
let k = 0
while k < count - 1
  let period = edges[k+1] - edges[k]
  if abs(period - tref) > 0.01*tref
    let settle = edges[k+1] - ten
  end
  let k = k + 1
end

* period step across FILT: eight periods each side, one skipped at the switch
* CLK opens only a few cycles before FILT, so this counts the ungated clock ICLK.
let kf = 0
let iedge = 0
while iedge < tfilt
  let kf = kf + 1
  meas tran iedge when v(xchip.iclk)=$&vhalf rise=$&kf
end
let kb2 = kf - 2
let kb10 = kf - 10
let ka1 = kf + 1
let ka9 = kf + 9
meas tran tb2 when v(xchip.iclk)=$&vhalf rise=$&kb2
meas tran tb10 when v(xchip.iclk)=$&vhalf rise=$&kb10
meas tran ta1 when v(xchip.iclk)=$&vhalf rise=$&ka1
meas tran ta9 when v(xchip.iclk)=$&vhalf rise=$&ka9
let tbefore = (tb2 - tb10)/8
let tafter = (ta9 - ta1)/8
let filt_step = 100*abs(tafter - tbefore)/tbefore

* VBNR within 1% of its settled value
meas tran vbnfinal avg v(xchip.vbnr) from=$&tstart to=$&tlast
let vbnerror = abs(v(xchip.vbnr) - vbnfinal) - 0.01*abs(vbnfinal)
* the last sample outside the band, so a net that never leaves it reads zero
let vbnout = time*(vbnerror gt 0)
let tvbn = vecmax(vbnout)
if tvbn < ten
  let tvbn = ten
end

* excursion past either rail, from EN to the end of the run
* The run goes past settling so that the kicks at FILT and READY count too.
let excursion = 0
set worst = none
foreach node $railnodes
  let high = vsupply
  let low = 0
  meas tran high max v($node) from=$&ten
  meas tran low min v($node) from=$&ten
  if high - vsupply > excursion
    let excursion = high - vsupply
    set worst = $node
  end
  if -low > excursion
    let excursion = -low
    set worst = $node
  end
end
echo "rail excursion at $worst"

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
let freq_mhz = 1e-6/tref
let vctrl_v = vnow
let gain_ghz_per_v = gain*1e-9
let filt_step_pct = filt_step
let filt_ns = (tfilt - ten)*1e9
let vbn_settle_ns = (tvbn - ten)*1e9
let rail_excursion_mv = excursion*1e3
let ready_ns = (tready - ten)*1e9
let ready_margin_ns = ready_ns - settle_ns
echo "vctrl_v = $&vctrl_v"
echo "freq_mhz = $&freq_mhz"
echo "gain_ghz_per_v = $&gain_ghz_per_v"
echo "settle_ns = $&settle_ns"
echo "duty_pct = $&duty_pct"
echo "power_mw = $&power_mw"
echo "swing_pct = $&swing_pct"
echo "filt_ns = $&filt_ns"
echo "filt_step_pct = $&filt_step_pct"
echo "vbn_settle_ns = $&vbn_settle_ns"
echo "rail_excursion_mv = $&rail_excursion_mv"
echo "ready_ns = $&ready_ns"
echo "ready_margin_ns = $&ready_margin_ns"
.endc
.end
