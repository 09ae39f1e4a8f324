CHRYS replica-bias loop phase margin
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* controls for 400 MHz from the span runs at tt (1.80 V), ss_cold (1.62 V) and ff_hot (1.98 V)
.param d400 = {vdd < 1.7 ? 1.22 : (vdd > 1.9 ? 0.80 : 1.02)}
.param dslow=0.90 dfast=1.22
.param dctrl=d400

vsupply vdd 0 {vdd}
vground vss 0 0
vrefsupply vref 0 {vdd}
iref vref iref 20u
rref vref iref 10meg
cref iref 0 0.2p

* enable held high
venable enb 0 0
xinv enb vss vss vdd vdd en sky130_fd_sc_hd__inv_1

vcontrol vdd vsource {dctrl}
rcontrol vsource vctrl 10k

* blocks wired as in spice/chrys.spice, with the loop opened between REP and SENSE
xmirror iref enl iota id2s vdd vss chrys_mirror
xbias vctrl iota enl vbn vbp rep sense vdd vss chrys_bias
xring p0 p1 p2 p3 n0 n1 n2 n3 vbn vbp vbd vdd vss chrys_ring
xd2s p3 n3 id2s en enl dclk vbd vdd vss chrys_d2s
xdriver dclk clk vdd vss chrys_driver
cwire_enl enl vss 10f
cwire_vbd vbd vss 10f
cwire_dclk dclk vss 5f
cload clk 0 100f

* loop probe and current injection at the OTA input
vprobe rep sense dc 0 ac 0
iinject 0 sense dc 0 ac 0

.control
set num_threads=1
let index = 0
foreach point d400 dslow dfast
  alterparam dctrl=$point
  reset

  * voltage injection
  alter @vprobe[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 40 1k 10g
  let vsense = v(sense)
  set voltrun = $curplot

  * current injection
  alter @vprobe[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 40 1k 10g
  let iprobe = i(vprobe)

  * With the probe forcing V(REP) - V(SENSE), the two runs give 1/(1 + T) = 1 + iprobe - vsense.
  let loop = 1/(1 + iprobe - {$voltrun}.vsense) - 1
  let loopdb = db(loop)
  let loopphase = 180/pi*cph(loop)
  meas ac crossover when loopdb=0 fall=1
  meas ac phase find loopphase at=crossover
  let margin = 180 + phase
  if index = 0
    let pm_deg = margin
    print pm_deg
  end
  if index = 1
    let pm_slow_deg = margin
    print pm_slow_deg
  end
  if index = 2
    let pm_fast_deg = margin
    print pm_fast_deg
  end
  let index = index + 1
end
.endc
.end
