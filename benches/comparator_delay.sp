comparator delay bench
.param level=0.9 shift=0.033
.param sweep=1 trip=0 overdrive={0.05/3}
.param rise='(1-sweep)*(trip+shift+overdrive)'
.csparam vhalf={vdd/2}

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.1u 0 0.102u {vdd})

* bias current through a kit mirror, as from the bias block
iref vdd nref 1u
xmr nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo ib nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cib ib 0 10f

* plain and raised taps, each from 20 kOhm with its wire load
* The second pass steps INP up, then INM down, each to a third of 50 mV beyond the trip.
* The first pass ramps INP at a third of 20 mV/us after the steps to find this sample's trip.
vp srcp 0 pwl(0 {level/3} 1.5u {level/3} 1.502u {level/3+rise} 2.5u {level/3+rise} 2.502u {level/3}
+ 5u {level/3} 5.5u {level/3+0.02*sweep} 9.5u {level/3+0.0467*sweep} 10u {level/3})
vm srcm 0 pwl(0 {level/3+shift} 3.5u {level/3+shift} 3.502u {level/3+shift-rise}
+ 4.5u {level/3+shift-rise} 4.502u {level/3+shift})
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
tran 5n 10u
let diff = v(srcp)-v(srcm)
meas tran t_trip when v(out)=vhalf rise=1 td=5u
meas tran found find diff at=t_trip
let sample_trip_mv = 1000*found
print sample_trip_mv
let half = (found+0.05/3-0.033)/2
set half = "$&half"
alterparam sweep = 0
alterparam trip = $&found
reset

tran 0.1n 5u
let diff = v(srcp)-v(srcm)
meas tran from_rise when diff=$half rise=1 td=1.4u
meas tran to_rise when v(out)=vhalf rise=1 td=1.4u
meas tran from_fall when diff=$half rise=1 td=3.4u
meas tran to_fall when v(out)=vhalf rise=1 td=3.4u
let delay_rise_ns = 1e9*(to_rise-from_rise)
let delay_fall_ns = 1e9*(to_fall-from_fall)
let delay_ns = delay_rise_ns
if delay_fall_ns > delay_rise_ns
  let delay_ns = delay_fall_ns
end
print delay_rise_ns delay_fall_ns delay_ns
.endc
.end
