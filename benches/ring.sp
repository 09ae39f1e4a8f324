CHRYS ring alone: oscillation frequency with the stage current set by the bench
.param itail=300u

vsupply vdd 0 {vdd}
vground vss 0 0

* VBN from a tail-matched diode at the stage current, VBP from a load-matched diode at half of it,
* which puts a switched stage's low level where the replica loop would
itail vdd vbn {itail}
xtail vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=96 nf=12 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
iload vbp vss {itail/2}
xload vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=40 nf=10 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0

* converter tail bias as in chrys_d2s
iconv vdd vbd 40u
xconv vbd vbd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
+ nrd=0 nrs=0 sa=0 sb=0 sd=0

xring p0 p1 p2 p3 n0 n1 n2 n3 vbn vbp vbd vdd vss chrys_ring

* P3 and N3 get the two converter input pairs that the ring's own dummies give the other nodes
xap vdd p3 ta vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
xan vdd n3 ta vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
xat ta vbd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
+ nrd=0 nrs=0 sa=0 sb=0 sd=0
xbp vdd n3 tb vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
xbn vdd p3 tb vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
xbt tb vbd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
+ nrd=0 nrs=0 sa=0 sb=0 sd=0

* a short kick into P0 so that the ring leaves its balanced operating point
ikick vss p0 pulse(0 100u 0.5n 50p 50p 0.5n 1)

.control
set num_threads=1
save v(p3) v(n3)
tran 10p 80n
let first = -1
let last = -1
meas tran first when v(p3)=v(n3) rise=1 td=40n
meas tran last when v(p3)=v(n3) rise=11 td=40n
if last < 0
  echo "error: the ring does not run ten periods from 40 to 80 ns"
  quit 1
end
let f_mhz = 10/(last-first)/1e6
print f_mhz
.endc
.end
