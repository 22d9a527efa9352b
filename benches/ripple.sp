arnbb ripple crossing bench
.include macro.inc
.param level=0.9 ripple=0.02 period=200n rate=10k
.param near=0.05 beyond=0.14
.param slow={(beyond-near)/rate}
.param p1=1.5u p2={p1+0.5u} p3={p2+slow} p4={p3+slow} p5={p4+0.5u}
.param q1={p5+1u} q2={q1+0.5u} q3={q2+slow} q4={q3+slow} q5={q4+0.5u}
.csparam stop={q5+1u}

* enable, then one slow crossing of each window edge
ven en 0 pwl(0 0 0.2u 0 0.202u {vdd})
vlevel lv 0 {level}
viout iout 0 {level}

* The command moves quickly to 50 mV of error, then slowly to 140 mV, past the highest trip
* that the trip rows allow by half the ripple, and back, so every setting's release is crossed.
vramp cmd_src lv pwl(0 0 {p1} 0 {p2} {near} {p3} {beyond} {p4} {near} {p5} 0
+ {q1} 0 {q2} {-near} {q3} {-beyond} {q4} {-near} {q5} 0)

* sense line at the level with the buck's switching ripple in series, a triangle from breakpoints
vsense sense 0 {level}
vripple sns_src sense pwl(0 0 {period/4} {ripple/2} {3*period/4} {-ripple/2} {period} 0) r=0

.save v(up) v(dn) v(vcmd) v(vsns) v(vdd)

.control
set wr_singlescale
set wr_vecnames
* Every corner of the triangle is a breakpoint, and 10 ns holds twenty steps a period between them.
tran 1n $&stop 0 10n
wrdata ripple.dat v(up) v(dn) v(vcmd) v(vsns) v(vdd)
.endc
.end
