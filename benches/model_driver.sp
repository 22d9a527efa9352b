arnbb driver characterisation for the model
.param vload=0.9
.csparam vhalf={vdd/2}

vdd vdd 0 {vdd}
vref vref 0 {vref}
ven en 0 pwl(0 0 0.2u 0 0.202u {vdd})

* bias, driver and sources in place, as in the top level
xbias vdd 0 en vref sok rdy ibcu ibcd ibls ibsp ibsn bias
xdrv vdd 0 en rdy cu cd push pull up dn rqu rqd driver
xsrc vdd 0 en push pull ibsp ibsn iout sok sources
viout iout_src 0 {vload}
riout iout_src iout 1

* comparator outputs, each from the comparator's own output inverter
* The first edge comes 1.8 us after EN, when the ready flag is up at every corner.
* Push alone, pull alone, then a handover where CU falls as CD rises.
vcus cus 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 2.5u 0 2.502u {vdd} 4u {vdd} 4.002u 0 4.5u 0 4.502u {vdd})
vcds cds 0 pwl(0 {vdd} 3u {vdd} 3.002u 0 3.5u 0 3.502u {vdd} 4.5u {vdd} 4.502u 0 5u 0 5.002u {vdd})
xcun cu cus 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcup cu cus vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcdn cd cds 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcdp cd cds vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
ccu cu 0 5f
ccd cd 0 5f

* next-stage inputs on the flags
xupp upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
xupn upb up 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdnp dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
xdnn dnb dn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cup up 0 2f
cdn dn 0 2f

.save v(en) v(rdy) v(cu) v(cd) v(up) v(dn)

.control
tran 0.2n 5.5u 0 2n

* ready after enable
meas tran t_en when v(en)=vhalf rise=1
meas tran t_rdy when v(rdy)=vhalf rise=1
let ready_ns = 1e9*(t_rdy-t_en)

* flag edges after each comparator edge
meas tran cu_rise when v(cu)=vhalf rise=1 td=1.9u
meas tran up_rise when v(up)=vhalf rise=1 td=1.9u
meas tran cu_fall when v(cu)=vhalf fall=1 td=2.4u
meas tran up_fall when v(up)=vhalf fall=1 td=2.4u
meas tran cd_rise when v(cd)=vhalf rise=1 td=2.9u
meas tran dn_rise when v(dn)=vhalf rise=1 td=2.9u
meas tran cd_fall when v(cd)=vhalf fall=1 td=3.4u
meas tran dn_fall when v(dn)=vhalf fall=1 td=3.4u
let up_on_ns = 1e9*(up_rise-cu_rise)
let up_off_ns = 1e9*(up_fall-cu_fall)
let dn_on_ns = 1e9*(dn_rise-cd_rise)
let dn_off_ns = 1e9*(dn_fall-cd_fall)

* handover: DN waits for the push side's dead time
meas tran hand_up when v(up)=vhalf fall=1 td=4.4u
meas tran hand_dn when v(dn)=vhalf rise=1 td=4.4u
let handover_ns = 1e9*(hand_dn-hand_up)
print ready_ns up_on_ns up_off_ns dn_on_ns dn_off_ns handover_ns
.endc
.end
