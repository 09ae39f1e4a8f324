CHRYS loop margins: replica loop and V-to-I loop, filter bypassed and engaged
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vslow=0.10 vfast=0.65
.param vset=0.3 vlow=0
.csparam vsupply={vdd}
.csparam slow_end={vslow}
.csparam fast_end={vfast}

vvdd vdd 0 {vdd}
vground vss 0 0
vrefsupply vref 0 {vdd}
iref vref iref 20u
rref vref iref 10meg
cref iref 0 0.2p

* EN rises at 2 ns in the search runs, from an operating point with everything off, and is held high in the
* small-signal runs; the converter's gate is open
.param enstart=1
venable enb 0 pulse({enstart*vdd} 0 2n 100p 100p 1 2)
xinv enb vss vss vdd vdd en sky130_fd_sc_hd__inv_1
vgate gate 0 {vdd}

* The filter engages at 60 ns in the search runs; in the small-signal runs vlow holds it.
vfilt filt 0 pulse({vlow} {vdd} 60n 1n 1n 1 2)

vcontrol vsource 0 {vset}
rcontrol vsource vctrl 10k

* blocks wired as in spice/chrys.spice, both loops opened at their sense inputs
xmirror iref enl iota id2s vdd vss chrys_mirror
xbias vctrl iota enl filt vbnr vbpr rep sense vr vrs vdd vss chrys_bias
xring p0 p1 p2 p3 n0 n1 n2 n3 vbnr vbpr vbd vdd vss chrys_ring
xd2s p3 n3 id2s en gate enl iclk dclk vbd vdd vss chrys_d2s
cwire_enl enl vss 10f
xdriver dclk clk vdd vss chrys_driver
cwire_vbd vbd vss 10f
cwire_dclk dclk vss 5f
cwire_iclk iclk vss 5f
cload clk 0 100f

* The small-signal runs short P3 to N3. At the ring's balanced operating point they are equal anyway, and the
* short keeps Newton away from the ring's own unstable differential mode, which stalled the operating point at ss_cold.
.param hold=1e12
rhold p3 n3 {hold}

vprobe rep sense dc 0 ac 0
iinject 0 sense dc 0 ac 0
vprobe_a2 vr vrs dc 0 ac 0
iinject_a2 0 vrs dc 0 ac 0

.control
set num_threads=1
save v(p3) v(n3)

* search state and results live in the constants plot
setplot const

* secant search for 400 MHz with the filter engaged
let target = 400e6
let vnow = 0.3
let vprev = 0
let fprev = 0
let gain = 1e9
let step = 0
while step < 5
  alterparam vset = $&vnow
  reset
  tran 20p 160n
  meas tran first when v(p3)=v(n3) rise=1 td=110n
  meas tran last when v(p3)=v(n3) rise=11 td=110n
  let fnow = 10/(last-first)
  if step > 0
    if abs(vnow - vprev) > 1e-3
      let gain = (fnow - fprev)/(vnow - vprev)
    end
  end
  let vprev = vnow
  let fprev = fnow
  let vnow = vnow + (target - fnow)/gain
  echo "search: V(VCTRL) = $&vprev V, f = $&fnow Hz"
  let step = step + 1
end
let ferror_pct = 100*abs(fprev - target)/target
if ferror_pct > 1
  echo "error: the search ended $&ferror_pct % from 400 MHz"
  quit 1
end
setplot const
let v400 = vprev
print v400

alterparam enstart = 0
alterparam hold = 1m

* margins: 0 replica loop, 1 V-to-I loop; at 400 MHz, the slow and the fast end
let margins = vector(12)
let index = 0
foreach point 0 1 2
  foreach engaged 0 1
    if $point = 0
      alterparam vset = $&v400
    end
    if $point = 1
      alterparam vset = $&slow_end
    end
    if $point = 2
      alterparam vset = $&fast_end
    end
    if $engaged = 1
      alterparam vlow = $&vsupply
    else
      alterparam vlow = 0
    end
    reset
    foreach loop 0 1
      if $loop = 0
        alter @vprobe[acmag] = 1
        alter @vprobe_a2[acmag] = 0
      else
        alter @vprobe[acmag] = 0
        alter @vprobe_a2[acmag] = 1
      end
      alter @iinject[acmag] = 0
      alter @iinject_a2[acmag] = 0
      ac dec 40 1k 10g
      if $loop = 0
        let vsense = v(sense)
      else
        let vsense = v(vrs)
      end
      set voltrun = $curplot

      alter @vprobe[acmag] = 0
      alter @vprobe_a2[acmag] = 0
      if $loop = 0
        alter @iinject[acmag] = 1
      else
        alter @iinject_a2[acmag] = 1
      end
      ac dec 40 1k 10g
      if $loop = 0
        let iprobe = i(vprobe)
      else
        let iprobe = i(vprobe_a2)
      end

      * With the probe forcing the break, the two runs give 1/(1 + T) = 1 + iprobe - vsense.
      let loop = 1/(1 + iprobe - {$voltrun}.vsense) - 1
      let loopdb = db(loop)
      let loopphase = 180/pi*cph(loop)
      meas ac crossover when loopdb=0 fall=1
      meas ac phase find loopphase at=crossover
      let margin = 180 + phase
      echo "margin: loop $loop at $point, filter engaged $engaged: $&margin deg at $&crossover Hz"
      let margins[index] = margin
      let index = index + 1
    end
  end
end

setplot const

* replica loop at 400 MHz and at each end, the V-to-I loop at all three, worst of both filter states
let pm_deg = margins[0]
let pm_slow_deg = margins[4]
let pm_fast_deg = margins[8]
let pm_a2_deg = margins[1]
foreach k 2
  if margins[$k] < pm_deg
    let pm_deg = margins[$k]
  end
end
foreach k 6
  if margins[$k] < pm_slow_deg
    let pm_slow_deg = margins[$k]
  end
end
foreach k 10
  if margins[$k] < pm_fast_deg
    let pm_fast_deg = margins[$k]
  end
end
foreach k 3 5 7 9 11
  if margins[$k] < pm_a2_deg
    let pm_a2_deg = margins[$k]
  end
end
print pm_deg
print pm_slow_deg
print pm_fast_deg
print pm_a2_deg
.endc
.end
