arnbb comparator characterisation for the model
.param level=0.9 shift=0.033
.param rate=1k f1=1 f2=0 f3=0 trip=0 rough_trip=0 rough_release=0
.param ton={0.003/rate}
.param b1=7u b2={b1+0.3u+ton} b3={b2+0.3u+2*ton} b4={b3+0.3u+ton} b5={b4+0.3u+2*ton}
.param step1='f3*(trip+shift+0.02/3)'
.param step2='f3*(trip+shift+0.05/3)'
.param step3='f3*(trip+shift+0.1/3)'
.csparam vhalf={vdd/2} offset={shift}
.csparam b1={b1} b2={b2} b3={b3} b4={b4} b5={b5}

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.1u 0 0.102u {vdd})

* bias current through a kit mirror, as from the bias block
iref vdd nref 1u
xmr nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo ib nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cib ib 0 10f

* taps from 20 kOhm with their wire load, INM raised by the shifter's offset
* The first pass ramps INP at 8 mV/us up through the trip and down through the release, each
* from 12 mV outside, to find both roughly. The second jumps to 2 mV short of each rough point
* and ramps 3 mV at the slow rate and at half of it.
vfirst first 0 pwl(0 {f1*(shift-0.012)} 0.5u {f1*(shift-0.012)} 3.5u {f1*(shift+0.012)} 4u {f1*(shift+0.012)}
+ 7u {f1*(shift-0.012)})
vsecond second first pwl(0 {f2*(shift-0.012)} {b1} {f2*(shift-0.012)} {b1+0.3u} {f2*(shift-0.012)}
+ {b1+0.302u} {f2*(rough_trip-0.002)} {b1+0.3u+ton} {f2*(rough_trip+0.001)}
+ {b2+2n} {f2*(shift-0.012)} {b2+0.3u} {f2*(shift-0.012)}
+ {b2+0.302u} {f2*(rough_trip-0.002)} {b2+0.3u+2*ton} {f2*(rough_trip+0.001)}
+ {b3+2n} {f2*(shift+0.012)} {b3+0.3u} {f2*(shift+0.012)}
+ {b3+0.302u} {f2*(rough_release+0.002)} {b3+0.3u+ton} {f2*(rough_release-0.001)}
+ {b4+2n} {f2*(shift+0.012)} {b4+0.3u} {f2*(shift+0.012)}
+ {b4+0.302u} {f2*(rough_release+0.002)} {b4+0.3u+2*ton} {f2*(rough_release-0.001)})

* The third pass steps INP up, then INM down, to 20, 50 and 100 mV beyond the trip at the
* input (a third of that at the taps), each step held 0.5 us.
vp srcp second pwl(0 {level/3} 0.5u {level/3} 0.502u {level/3+step1} 1u {level/3+step1}
+ 1.002u {level/3} 1.5u {level/3} 1.502u {level/3+step2} 2u {level/3+step2} 2.002u {level/3}
+ 2.5u {level/3} 2.502u {level/3+step3} 3u {level/3+step3} 3.002u {level/3})
vm srcm 0 pwl(0 {level/3+shift} 3.5u {level/3+shift} 3.502u {level/3+shift-step1} 4u {level/3+shift-step1}
+ 4.002u {level/3+shift} 4.5u {level/3+shift} 4.502u {level/3+shift-step2} 5u {level/3+shift-step2}
+ 5.002u {level/3+shift} 5.5u {level/3+shift} 5.502u {level/3+shift-step3} 6u {level/3+shift-step3}
+ 6.002u {level/3+shift})
xrp srcp inp 0 sky130_fd_pr__res_high_po_1p41 l=87
xrm srcm inm 0 sky130_fd_pr__res_high_po_1p41 l=87
cp inp 0 30f
cm inm 0 30f

xdut vdd 0 en inp inm ib out comparator

* driver input gates on the output
xlp x out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
xln x out 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
cout out 0 5f

.save v(out) v(second) v(srcp) v(srcm)

.control
* find the trip and the release roughly
tran 10n 7u 0 20n
meas tran c1 when v(out)=vhalf rise=1 td=0.5u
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
let found = x2-k*(x1-x2)-offset
let lost = x4-k*(x3-x4)-offset
set trip_mv = "$&found"
set release_mv = "$&lost"
let half1 = (found+0.02/3)/2
let half2 = (found+0.05/3)/2
let half3 = (found+0.1/3)/2
set half1 = "$&half1"
set half2 = "$&half2"
set half3 = "$&half3"
alterparam f2 = 0
alterparam f3 = 1
alterparam trip = $&found
reset

* delays from the middle of each step to the output edge, on a 0.1 ns step
tran 0.1n 6.5u 0 0.1n
let diff = v(srcp)-v(srcm)
meas tran from_rise1 when diff=$half1 rise=1 td=0.4u
meas tran to_rise1 when v(out)=vhalf rise=1 td=0.4u
meas tran from_rise2 when diff=$half2 rise=1 td=1.4u
meas tran to_rise2 when v(out)=vhalf rise=1 td=1.4u
meas tran from_rise3 when diff=$half3 rise=1 td=2.4u
meas tran to_rise3 when v(out)=vhalf rise=1 td=2.4u
meas tran from_fall1 when diff=$half1 rise=1 td=3.4u
meas tran to_fall1 when v(out)=vhalf rise=1 td=3.4u
meas tran from_fall2 when diff=$half2 rise=1 td=4.4u
meas tran to_fall2 when v(out)=vhalf rise=1 td=4.4u
meas tran from_fall3 when diff=$half3 rise=1 td=5.4u
meas tran to_fall3 when v(out)=vhalf rise=1 td=5.4u
let rise20_ns = 1e9*(to_rise1-from_rise1)
let rise50_ns = 1e9*(to_rise2-from_rise2)
let rise100_ns = 1e9*(to_rise3-from_rise3)
let fall20_ns = 1e9*(to_fall1-from_fall1)
let fall50_ns = 1e9*(to_fall2-from_fall2)
let fall100_ns = 1e9*(to_fall3-from_fall3)

* release after the 50 mV steps
meas tran back_rise when diff=$half2 fall=1 td=1.9u
meas tran off_rise when v(out)=vhalf fall=1 td=1.9u
meas tran back_fall when diff=$half2 fall=1 td=4.9u
meas tran off_fall when v(out)=vhalf fall=1 td=4.9u
let release_rise_ns = 1e9*(off_rise-back_rise)
let release_fall_ns = 1e9*(off_fall-back_fall)
let trip_mv = 1000*$trip_mv
let release_mv = 1000*$release_mv
if $inside
  print trip_mv release_mv
  print rise20_ns rise50_ns rise100_ns fall20_ns fall50_ns fall100_ns
  print release_rise_ns release_fall_ns
else
  echo "comparator characterisation: a trip fell outside its slow ramp, no figures"
end
.endc
.end
