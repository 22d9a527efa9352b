arnbb comparator characterisation for the model
.param level=0.9 shift=0.033
.param sweep=1 trip=0
.param step1='(1-sweep)*(trip+shift+0.02/3)'
.param step2='(1-sweep)*(trip+shift+0.05/3)'
.param step3='(1-sweep)*(trip+shift+0.1/3)'
.param ramp_from='sweep*(shift-0.01)' ramp_to='sweep*(shift+0.01)' ramp_back='sweep*(shift-0.015)'
.csparam vhalf={vdd/2}
.csparam offset={shift}

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.1u 0 0.102u {vdd})

* bias current through a kit mirror, as from the bias block
iref vdd nref 1u
xmr nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo ib nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cib ib 0 10f

* taps from 20 kOhm with their wire load, INM raised by the shifter's offset
* First pass: INP steps to 10 mV short of the shift, ramps through the trip at 3.3 mV/us
* and back down through the release.
* Second pass: INP steps up, then INM steps down, to 20, 50 and 100 mV beyond the trip
* at the input (a third of that at the taps), each step held 1 us.
vp srcp 0 pwl(0 {level/3} 1u {level/3} 1.002u {level/3+step1} 2u {level/3+step1}
+ 2.002u {level/3} 3u {level/3} 3.002u {level/3+step2} 4u {level/3+step2} 4.002u {level/3}
+ 5u {level/3} 5.002u {level/3+step3} 6u {level/3+step3} 6.002u {level/3}
+ 7u {level/3} 7.002u {level/3+ramp_from} 13u {level/3+ramp_to} 13.5u {level/3+ramp_to} 21u {level/3+ramp_back} 21.5u {level/3})
vm srcm 0 pwl(0 {level/3+shift} 7u {level/3+shift} 7.002u {level/3+shift-step1} 8u {level/3+shift-step1}
+ 8.002u {level/3+shift} 9u {level/3+shift} 9.002u {level/3+shift-step2} 10u {level/3+shift-step2}
+ 10.002u {level/3+shift} 11u {level/3+shift} 11.002u {level/3+shift-step3} 12u {level/3+shift-step3}
+ 12.002u {level/3+shift})
xrp srcp inp 0 sky130_fd_pr__res_high_po_1p41 l=87
xrm srcm inm 0 sky130_fd_pr__res_high_po_1p41 l=87
cp inp 0 30f
cm inm 0 30f

xdut vdd 0 en inp inm ib out comparator

* driver input gates on the output
xlp x out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
xln x out 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
cout out 0 5f

.save v(out) v(srcp) v(srcm)

.control
* trip and release from the slow ramps
tran 5n 21.5u
let diff = v(srcp)-v(srcm)
meas tran t_trip when v(out)=vhalf rise=1 td=7.1u
meas tran t_release when v(out)=vhalf fall=1 td=13.5u
meas tran found find diff at=t_trip
meas tran lost find diff at=t_release
let trip_mv = 1000*found
let release_mv = 1000*lost
print trip_mv release_mv
let half1 = (found+0.02/3-offset)/2
let half2 = (found+0.05/3-offset)/2
let half3 = (found+0.1/3-offset)/2
set half1 = "$&half1"
set half2 = "$&half2"
set half3 = "$&half3"
alterparam sweep = 0
alterparam trip = $&found
reset

* delays from the middle of each step to the output edge
tran 0.5n 13u 0 0.5n
let diff = v(srcp)-v(srcm)
meas tran from_rise1 when diff=$half1 rise=1 td=0.9u
meas tran to_rise1 when v(out)=vhalf rise=1 td=0.9u
meas tran from_rise2 when diff=$half2 rise=1 td=2.9u
meas tran to_rise2 when v(out)=vhalf rise=1 td=2.9u
meas tran from_rise3 when diff=$half3 rise=1 td=4.9u
meas tran to_rise3 when v(out)=vhalf rise=1 td=4.9u
meas tran from_fall1 when diff=$half1 rise=1 td=6.9u
meas tran to_fall1 when v(out)=vhalf rise=1 td=6.9u
meas tran from_fall2 when diff=$half2 rise=1 td=8.9u
meas tran to_fall2 when v(out)=vhalf rise=1 td=8.9u
meas tran from_fall3 when diff=$half3 rise=1 td=10.9u
meas tran to_fall3 when v(out)=vhalf rise=1 td=10.9u
let rise20_ns = 1e9*(to_rise1-from_rise1)
let rise50_ns = 1e9*(to_rise2-from_rise2)
let rise100_ns = 1e9*(to_rise3-from_rise3)
let fall20_ns = 1e9*(to_fall1-from_fall1)
let fall50_ns = 1e9*(to_fall2-from_fall2)
let fall100_ns = 1e9*(to_fall3-from_fall3)
print rise20_ns rise50_ns rise100_ns fall20_ns fall50_ns fall100_ns

* release after the 50 mV steps
meas tran back_rise when diff=$half2 fall=1 td=3.9u
meas tran off_rise when v(out)=vhalf fall=1 td=3.9u
meas tran back_fall when diff=$half2 fall=1 td=9.9u
meas tran off_fall when v(out)=vhalf fall=1 td=9.9u
let release_rise_ns = 1e9*(off_rise-back_rise)
let release_fall_ns = 1e9*(off_fall-back_fall)
print release_rise_ns release_fall_ns
.endc
.end
