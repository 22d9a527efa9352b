comparator delay bench
.param level=0.9
.param shift=0.033 overdrive={0.05/3}
.param rate=1k f1=1 f2=0 f3=0 trip=0 rough_trip=0 rough_release=0
.param ton={0.003/rate}
.param b1=7u b2={b1+0.3u+ton} b3={b2+0.3u+2*ton} b4={b3+0.3u+ton} b5={b4+0.3u+2*ton}
.param rise='trip+overdrive'
.param edge_rise=0.14u edge_rise_release=0.56u edge_fall=0.94u edge_fall_release=1.36u
.csparam vhalf={vdd/2} shift_tap={shift}
.csparam b1={b1} b2={b2} b3={b3} b4={b4} b5={b5}

vdd vdd 0 {vdd}
ven en 0 {vdd}

* bias current through a kit mirror, as from the bias block
iref vdd nref 1u
xmr nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo ib nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cib ib 0 10f

* plain and raised taps, each from 20 kOhm with its wire load
* The first pass ramps the tap difference at 8 mV/us up through this sample's trip and down
* through its release, each from 12 mV outside, to find both roughly.
vfirst first 0 pwl(0 {f1*(shift-0.012)} 0.5u {f1*(shift-0.012)} 3.5u {f1*(shift+0.012)} 4u {f1*(shift+0.012)}
+ 7u {f1*(shift-0.012)})

* The second pass starts each ramp from 12 mV outside, jumps to 2 mV short of the rough
* point and ramps 3 mV at the slow rate and at half of it.
vsecond second first pwl(0 {f2*(shift-0.012)} {b1} {f2*(shift-0.012)} {b1+0.3u} {f2*(shift-0.012)}
+ {b1+0.302u} {f2*(rough_trip-0.002)} {b1+0.3u+ton} {f2*(rough_trip+0.001)}
+ {b2+2n} {f2*(shift-0.012)} {b2+0.3u} {f2*(shift-0.012)}
+ {b2+0.302u} {f2*(rough_trip-0.002)} {b2+0.3u+2*ton} {f2*(rough_trip+0.001)}
+ {b3+2n} {f2*(shift+0.012)} {b3+0.3u} {f2*(shift+0.012)}
+ {b3+0.302u} {f2*(rough_release+0.002)} {b3+0.3u+ton} {f2*(rough_release-0.001)}
+ {b4+2n} {f2*(shift+0.012)} {b4+0.3u} {f2*(shift+0.012)}
+ {b4+0.302u} {f2*(rough_release+0.002)} {b4+0.3u+2*ton} {f2*(rough_release-0.001)})

* The third pass steps INP up, then INM down, each to a third of 50 mV beyond the trip.
vp srcp second pwl(0 {level/3} 0.1u {level/3} 0.102u {level/3+f3*rise} 0.5u {level/3+f3*rise} 0.502u {level/3})
vm srcm 0 pwl(0 {level/3+shift} 0.9u {level/3+shift} 0.902u {level/3+shift-f3*rise}
+ 1.3u {level/3+shift-f3*rise} 1.302u {level/3+shift})
xrp srcp inp 0 sky130_fd_pr__res_high_po_1p41 l=87
xrm srcm inm 0 sky130_fd_pr__res_high_po_1p41 l=87
cp inp 0 30f
cm inm 0 30f

xdut vdd 0 en inp inm ib out comparator

* breakpoints every 0.1 ns for 3 ns either side of each output edge that the coarse step pass found
vcomb comb 0 pwl(0 0
+ {edge_rise+-3n} 0 {edge_rise+-2.9n} 1 {edge_rise+-2.8n} 0 {edge_rise+-2.7n} 1 {edge_rise+-2.6n} 0 {edge_rise+-2.5n} 1 {edge_rise+-2.4n} 0 {edge_rise+-2.3n} 1 {edge_rise+-2.2n} 0 {edge_rise+-2.1n} 1
+ {edge_rise+-2n} 0 {edge_rise+-1.9n} 1 {edge_rise+-1.8n} 0 {edge_rise+-1.7n} 1 {edge_rise+-1.6n} 0 {edge_rise+-1.5n} 1 {edge_rise+-1.4n} 0 {edge_rise+-1.3n} 1 {edge_rise+-1.2n} 0 {edge_rise+-1.1n} 1
+ {edge_rise+-1n} 0 {edge_rise+-0.9n} 1 {edge_rise+-0.8n} 0 {edge_rise+-0.7n} 1 {edge_rise+-0.6n} 0 {edge_rise+-0.5n} 1 {edge_rise+-0.4n} 0 {edge_rise+-0.3n} 1 {edge_rise+-0.2n} 0 {edge_rise+-0.1n} 1
+ {edge_rise+0n} 0 {edge_rise+0.1n} 1 {edge_rise+0.2n} 0 {edge_rise+0.3n} 1 {edge_rise+0.4n} 0 {edge_rise+0.5n} 1 {edge_rise+0.6n} 0 {edge_rise+0.7n} 1 {edge_rise+0.8n} 0 {edge_rise+0.9n} 1
+ {edge_rise+1n} 0 {edge_rise+1.1n} 1 {edge_rise+1.2n} 0 {edge_rise+1.3n} 1 {edge_rise+1.4n} 0 {edge_rise+1.5n} 1 {edge_rise+1.6n} 0 {edge_rise+1.7n} 1 {edge_rise+1.8n} 0 {edge_rise+1.9n} 1
+ {edge_rise+2n} 0 {edge_rise+2.1n} 1 {edge_rise+2.2n} 0 {edge_rise+2.3n} 1 {edge_rise+2.4n} 0 {edge_rise+2.5n} 1 {edge_rise+2.6n} 0 {edge_rise+2.7n} 1 {edge_rise+2.8n} 0 {edge_rise+2.9n} 1
+ {edge_rise+3n} 0
+ {edge_rise_release+-3n} 0 {edge_rise_release+-2.9n} 1 {edge_rise_release+-2.8n} 0 {edge_rise_release+-2.7n} 1 {edge_rise_release+-2.6n} 0 {edge_rise_release+-2.5n} 1 {edge_rise_release+-2.4n} 0 {edge_rise_release+-2.3n} 1 {edge_rise_release+-2.2n} 0 {edge_rise_release+-2.1n} 1
+ {edge_rise_release+-2n} 0 {edge_rise_release+-1.9n} 1 {edge_rise_release+-1.8n} 0 {edge_rise_release+-1.7n} 1 {edge_rise_release+-1.6n} 0 {edge_rise_release+-1.5n} 1 {edge_rise_release+-1.4n} 0 {edge_rise_release+-1.3n} 1 {edge_rise_release+-1.2n} 0 {edge_rise_release+-1.1n} 1
+ {edge_rise_release+-1n} 0 {edge_rise_release+-0.9n} 1 {edge_rise_release+-0.8n} 0 {edge_rise_release+-0.7n} 1 {edge_rise_release+-0.6n} 0 {edge_rise_release+-0.5n} 1 {edge_rise_release+-0.4n} 0 {edge_rise_release+-0.3n} 1 {edge_rise_release+-0.2n} 0 {edge_rise_release+-0.1n} 1
+ {edge_rise_release+0n} 0 {edge_rise_release+0.1n} 1 {edge_rise_release+0.2n} 0 {edge_rise_release+0.3n} 1 {edge_rise_release+0.4n} 0 {edge_rise_release+0.5n} 1 {edge_rise_release+0.6n} 0 {edge_rise_release+0.7n} 1 {edge_rise_release+0.8n} 0 {edge_rise_release+0.9n} 1
+ {edge_rise_release+1n} 0 {edge_rise_release+1.1n} 1 {edge_rise_release+1.2n} 0 {edge_rise_release+1.3n} 1 {edge_rise_release+1.4n} 0 {edge_rise_release+1.5n} 1 {edge_rise_release+1.6n} 0 {edge_rise_release+1.7n} 1 {edge_rise_release+1.8n} 0 {edge_rise_release+1.9n} 1
+ {edge_rise_release+2n} 0 {edge_rise_release+2.1n} 1 {edge_rise_release+2.2n} 0 {edge_rise_release+2.3n} 1 {edge_rise_release+2.4n} 0 {edge_rise_release+2.5n} 1 {edge_rise_release+2.6n} 0 {edge_rise_release+2.7n} 1 {edge_rise_release+2.8n} 0 {edge_rise_release+2.9n} 1
+ {edge_rise_release+3n} 0
+ {edge_fall+-3n} 0 {edge_fall+-2.9n} 1 {edge_fall+-2.8n} 0 {edge_fall+-2.7n} 1 {edge_fall+-2.6n} 0 {edge_fall+-2.5n} 1 {edge_fall+-2.4n} 0 {edge_fall+-2.3n} 1 {edge_fall+-2.2n} 0 {edge_fall+-2.1n} 1
+ {edge_fall+-2n} 0 {edge_fall+-1.9n} 1 {edge_fall+-1.8n} 0 {edge_fall+-1.7n} 1 {edge_fall+-1.6n} 0 {edge_fall+-1.5n} 1 {edge_fall+-1.4n} 0 {edge_fall+-1.3n} 1 {edge_fall+-1.2n} 0 {edge_fall+-1.1n} 1
+ {edge_fall+-1n} 0 {edge_fall+-0.9n} 1 {edge_fall+-0.8n} 0 {edge_fall+-0.7n} 1 {edge_fall+-0.6n} 0 {edge_fall+-0.5n} 1 {edge_fall+-0.4n} 0 {edge_fall+-0.3n} 1 {edge_fall+-0.2n} 0 {edge_fall+-0.1n} 1
+ {edge_fall+0n} 0 {edge_fall+0.1n} 1 {edge_fall+0.2n} 0 {edge_fall+0.3n} 1 {edge_fall+0.4n} 0 {edge_fall+0.5n} 1 {edge_fall+0.6n} 0 {edge_fall+0.7n} 1 {edge_fall+0.8n} 0 {edge_fall+0.9n} 1
+ {edge_fall+1n} 0 {edge_fall+1.1n} 1 {edge_fall+1.2n} 0 {edge_fall+1.3n} 1 {edge_fall+1.4n} 0 {edge_fall+1.5n} 1 {edge_fall+1.6n} 0 {edge_fall+1.7n} 1 {edge_fall+1.8n} 0 {edge_fall+1.9n} 1
+ {edge_fall+2n} 0 {edge_fall+2.1n} 1 {edge_fall+2.2n} 0 {edge_fall+2.3n} 1 {edge_fall+2.4n} 0 {edge_fall+2.5n} 1 {edge_fall+2.6n} 0 {edge_fall+2.7n} 1 {edge_fall+2.8n} 0 {edge_fall+2.9n} 1
+ {edge_fall+3n} 0
+ {edge_fall_release+-3n} 0 {edge_fall_release+-2.9n} 1 {edge_fall_release+-2.8n} 0 {edge_fall_release+-2.7n} 1 {edge_fall_release+-2.6n} 0 {edge_fall_release+-2.5n} 1 {edge_fall_release+-2.4n} 0 {edge_fall_release+-2.3n} 1 {edge_fall_release+-2.2n} 0 {edge_fall_release+-2.1n} 1
+ {edge_fall_release+-2n} 0 {edge_fall_release+-1.9n} 1 {edge_fall_release+-1.8n} 0 {edge_fall_release+-1.7n} 1 {edge_fall_release+-1.6n} 0 {edge_fall_release+-1.5n} 1 {edge_fall_release+-1.4n} 0 {edge_fall_release+-1.3n} 1 {edge_fall_release+-1.2n} 0 {edge_fall_release+-1.1n} 1
+ {edge_fall_release+-1n} 0 {edge_fall_release+-0.9n} 1 {edge_fall_release+-0.8n} 0 {edge_fall_release+-0.7n} 1 {edge_fall_release+-0.6n} 0 {edge_fall_release+-0.5n} 1 {edge_fall_release+-0.4n} 0 {edge_fall_release+-0.3n} 1 {edge_fall_release+-0.2n} 0 {edge_fall_release+-0.1n} 1
+ {edge_fall_release+0n} 0 {edge_fall_release+0.1n} 1 {edge_fall_release+0.2n} 0 {edge_fall_release+0.3n} 1 {edge_fall_release+0.4n} 0 {edge_fall_release+0.5n} 1 {edge_fall_release+0.6n} 0 {edge_fall_release+0.7n} 1 {edge_fall_release+0.8n} 0 {edge_fall_release+0.9n} 1
+ {edge_fall_release+1n} 0 {edge_fall_release+1.1n} 1 {edge_fall_release+1.2n} 0 {edge_fall_release+1.3n} 1 {edge_fall_release+1.4n} 0 {edge_fall_release+1.5n} 1 {edge_fall_release+1.6n} 0 {edge_fall_release+1.7n} 1 {edge_fall_release+1.8n} 0 {edge_fall_release+1.9n} 1
+ {edge_fall_release+2n} 0 {edge_fall_release+2.1n} 1 {edge_fall_release+2.2n} 0 {edge_fall_release+2.3n} 1 {edge_fall_release+2.4n} 0 {edge_fall_release+2.5n} 1 {edge_fall_release+2.6n} 0 {edge_fall_release+2.7n} 1 {edge_fall_release+2.8n} 0 {edge_fall_release+2.9n} 1
+ {edge_fall_release+3n} 0)
rcomb comb 0 1k

* driver input gates on the output
xlp x out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
xln x out 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
cout out 0 5f

.save v(out) v(second)

.control
* find the trip and the release roughly
tran 10n 7u 0 20n
meas tran c1 when v(out)=vhalf rise=1
meas tran c2 when v(out)=vhalf fall=1 td=3.5u
meas tran r1 find v(second) at=c1
meas tran r2 find v(second) at=c2
alterparam f1 = 0
alterparam f2 = 1
alterparam rough_trip = $&r1
alterparam rough_release = $&r2
reset

* read both at the slow rate and at half of it
* Near its trip the comparator sits at a fold, where the lag read on a ramp grows as the
* rate to the power 2/3. The static points are extrapolated from both rates.
tran 10n $&b5 0 20n
let from = b1
meas tran s1 when v(out)=vhalf rise=1 td=$&from
let from = b2
meas tran s2 when v(out)=vhalf rise=1 td=$&from
let from = b3
meas tran s3 when v(out)=vhalf fall=1 td=$&from
let from = b4
meas tran s4 when v(out)=vhalf fall=1 td=$&from
meas tran x1 find v(second) at=s1
meas tran x2 find v(second) at=s2
meas tran x3 find v(second) at=s3
meas tran x4 find v(second) at=s4
let inside = (s1 lt b2) & (s2 lt b3) & (s3 lt b4) & (s4 lt b5)
set inside = "$&inside"
let k = 2^(-2/3)/(1-2^(-2/3))
let up_at = x2-k*(x1-x2)
let down_at = x4-k*(x3-x4)

* trip and hysteresis at the macro input, three times the tap
let input_trip_mv = 3000*(up_at-shift_tap)
let input_release_mv = 3000*(down_at-shift_tap)
let input_hysteresis_mv = input_trip_mv-input_release_mv
set input_trip = "$&input_trip_mv"
set input_release = "$&input_release_mv"
set input_hysteresis = "$&input_hysteresis_mv"
alterparam f2 = 0
alterparam f3 = 1
alterparam trip = $&up_at
reset

* steps to the trip plus the overdrive, once to find the output edges
tran 0.1n 1.7u 0 2n
meas tran rise_edge when v(out)=vhalf rise=1 td=0.1u
meas tran fall_edge when v(out)=vhalf rise=1 td=0.9u
meas tran rise_release when v(out)=vhalf fall=1 td=0.5u
meas tran fall_release when v(out)=vhalf fall=1 td=1.3u
alterparam edge_rise = $&rise_edge
alterparam edge_fall = $&fall_edge
alterparam edge_rise_release = $&rise_release
alterparam edge_fall_release = $&fall_release
reset

* and again with a 0.1 ns grid about each edge
tran 0.1n 1.7u 0 2n
meas tran rise_edge when v(out)=vhalf rise=1 td=0.1u
meas tran fall_edge when v(out)=vhalf rise=1 td=0.9u
meas tran rise_release when v(out)=vhalf fall=1 td=0.5u
meas tran fall_release when v(out)=vhalf fall=1 td=1.3u

* take the simulator's own step at each output edge
let steps = time[1,length(time)-1]-time[0,length(time)-2]
let after = time[1,length(time)-1]
let near = ((after ge rise_edge) & (after le rise_edge+1n)) | ((after ge fall_edge) & (after le fall_edge+1n))
let near = near | ((after ge rise_release) & (after le rise_release+1n)) | ((after ge fall_release) & (after le fall_release+1n))
let edge_step_ns = 1e9*vecmax(steps*near)
let fine = edge_step_ns le 0.1001
set fine = "$&fine"
let delay_rise_ns = 1e9*(rise_edge-0.101u)
let delay_fall_ns = 1e9*(fall_edge-0.901u)
let release_rise_ns = 1e9*(rise_release-0.501u)
let release_fall_ns = 1e9*(fall_release-1.301u)
let delay_ns = delay_rise_ns
if delay_fall_ns > delay_rise_ns
  let delay_ns = delay_fall_ns
end
let release_ns = release_rise_ns
if release_fall_ns > release_rise_ns
  let release_ns = release_fall_ns
end
let input_trip_mv = $input_trip
let input_release_mv = $input_release
let input_hysteresis_mv = $input_hysteresis
if $inside & $fine
  print input_trip_mv input_release_mv input_hysteresis_mv
  print delay_rise_ns delay_fall_ns delay_ns release_ns edge_step_ns
else
  echo "comparator delay bench: a trip fell outside its slow ramp or an edge was read on a step over 0.1 ns, no figures"
end
.endc
.end
