* comparator
.subckt comparator VDD VSS EN INP INM IB OUT

* bias family
* Every unit is pfet 8/0.5 in a three-gate strip with a dummy gate each side (sa = sb = 1.08), so the
* stress model moves the reference, the tail and the stage source alike. Nine tail units give 9 uA,
* about 1.2 uA more than the 69.6/8 mirror before, which the preamp needs to charge dm in time at ss_cold.
xmref IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=1.08 sb=1.08
xmtail1 ts IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=1.08 sb=1.08
xmtail2 ts IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=1.08 sb=1.08
xmtail3 ts IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=1.08 sb=1.08
xmtail4 ts IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=1.08 sb=1.08
xmtail5 ts IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=1.08 sb=1.08
xmtail6 ts IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=1.08 sb=1.08
xmtail7 ts IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=1.08 sb=1.08
xmtail8 ts IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=1.08 sb=1.08
xmtail9 ts IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=1.08 sb=1.08
* Series switch stacks a second off device under the wide tail in power down. Wide, so that it drops
* about 2 mV of the tail headroom. L is 0.3, the shortest that keeps a gate contact on every finger.
xmten tail enb ts VDD sky130_fd_pr__pfet_01v8 w=24 l=0.3 nf=6 ad=4.64 as=3.48 pd=36.64 ps=27.48 sa=0.29 sb=0.29 sd=0.29

* input pair, two units a side for the common-centroid quad
* Wells go to VDD: the body effect raises Vsg at a low tap, where the pair needs drain headroom, and costs little at a high tap.
* W/L 120 keeps the pair in weak inversion. 30 um2 a side gives 1.5 mV of sigma.
xmp1 dp INP tail VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=8.7 pd=30.58 ps=61.16 sa=0.29 sb=0.29 sd=0.29
xmp2 dp INP tail VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=8.7 pd=30.58 ps=61.16 sa=0.29 sb=0.29 sd=0.29
xmm1 dm INM tail VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=8.7 pd=30.58 ps=61.16 sa=0.29 sb=0.29 sd=0.29
xmm2 dm INM tail VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=8.7 pd=30.58 ps=61.16 sa=0.29 sb=0.29 sd=0.29

* loads
* Narrow and long, so that their offset is divided by gm,n/gm,p. Vgs at the full tail current must stay below the pair's Vsg at a 0.1 V tap hot.
* The mirror from dp to dm (xmdp, xmxm) sets the growing trip, so it gets the area. The devices on dm stay small, because dm is the node that must rise.
* The cross device on dm carries 1.08 of the dp diode's current and the one on dp 0.8 of the dm diode's, a loop
* gain of 0.86 by size, less the pair's drain conductance. That holds the load below its latch point, so it adds
* no hysteresis, and leaves enough gain that a slow ramp reads the trip within 2 mV. The growing trip stays where
* the pair's dm current passes the dp-to-dm mirror's.
xmdp dp dp VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.261 as=0.261 pd=2.38 ps=2.38 sa=0.29 sb=0.29
xmxm dm dp VSS VSS sky130_fd_pr__nfet_01v8 w=0.97 l=3 ad=0.281 as=0.281 pd=2.52 ps=2.52 sa=0.29 sb=0.29
xmdm dm dm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.122 as=0.122 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xmxp dp dm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.75 ad=0.122 as=0.122 pd=1.42 ps=1.42 sa=0.29 sb=0.29

* gain stage
* One bias unit, 1 uA, drawn only while OUT is high. The stage must rise to the output inverter's
* threshold on this current when the comparator releases, so it sets the release delay.
xmgp stage IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=1.08 sb=1.08
* Short and wide for the lowest threshold, so that dm has less to climb before the stage trips.
xmgn stage dm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=0.29 sb=0.29

* output inverter
xmon OUT stage VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 sa=0.29 sb=0.29
* Long PMOS, since it is the off device in power down, and a low threshold keeps the release short.
xmop OUT stage VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 sa=0.29 sb=0.29

* power down
* Parking IB at VDD turns off the tail and the stage source. Pulling stage high holds OUT low.
xmsb IB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xmss stage EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xmin enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xmip enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 sa=0.29 sb=0.29
* Clamp both preamp nodes, because a floating dm leaves the gain device partly on.
xmcp dp enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 sa=0.29 sb=0.29
xmcm dm enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 sa=0.29 sb=0.29

.ends comparator

* node currents at tt and drawn wiring capacitance (signoff extract)
* node   wiring   current at rest        current fired
* IB     29 fF    1.0 uA                 1.0 uA
* ts     40 fF    8.5 uA                 8.5 uA
* tail   33 fF    8.5 uA                 8.5 uA
* dp     18 fF    most of the tail       0
* dm     17 fF    the rest               the tail
* stage  9 fF     0                      1.0 uA
* OUT    3 fF     0                      0
*
* load loop gain by size 1.08 x 0.8 = 0.86 at every corner, less the pair's drain conductance; 30 parts at ss_cold
* and ff_hot, 1.3 V, read an own hysteresis of -0.63 to 1.17 mV at mean +/- 3 sigma on the whole macro (make cmin)
