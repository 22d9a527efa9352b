arnbb supply bench
.include macro.inc
.param level=0.9

* enabled with zero error, then powered down
ven en 0 pwl(0 0 0.2u 0 0.202u {vdd} 10u {vdd} 10.002u 0)
vsns sns_src 0 {level}
viout iout 0 {level}
vcmd cmd_src 0 {level}

* Gear integration, because trapezoidal ringing after EN falls swamps the leakage
.option method=gear
.save i(vdd) i(vcmd) i(vsns)
.tran 10n 20u

* averages after settling
.meas tran iq_avg avg i(vdd) from=8u to=10u
.meas tran ipd_avg avg i(vdd) from=18u to=20u
.meas tran iq_ua param='-1e6*iq_avg'
.meas tran ipd_ua param='-1e6*ipd_avg'

* input pin currents, enabled and powered down
.meas tran icmd_avg avg i(vcmd) from=8u to=10u
.meas tran isns_avg avg i(vsns) from=8u to=10u
.meas tran icmd_pd_avg avg i(vcmd) from=18u to=20u
.meas tran isns_pd_avg avg i(vsns) from=18u to=20u
.meas tran icmd_ua param='-1e6*icmd_avg'
.meas tran isns_ua param='-1e6*isns_avg'
.meas tran icmd_pd_ua param='-1e6*icmd_pd_avg'
.meas tran isns_pd_ua param='-1e6*isns_pd_avg'
.end
