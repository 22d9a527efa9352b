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
* One family of nfet 0.42/2 units, each the middle gate of a three-gate strip (sa = sb = 2.58), so
* that every ratio below holds. Long and narrow for a low gm/I, because the offset of these units
* reaches the input at full weight. Eight dp diodes against seven cross units on dm (7/8), two dm
* diodes against one cross unit on dp (1/2): a loop gain of 0.44, below the latch point at every
* corner and at 3 sigma, so the load adds no hysteresis. Few units load dm, which must rise.
xmdp1 dp dp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=2.08 sb=2.08
xmdp2 dp dp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=2.08 sb=2.08
xmdp3 dp dp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=2.08 sb=2.08
xmdp4 dp dp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=2.08 sb=2.08
xmdp5 dp dp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=2.08 sb=2.08
xmdp6 dp dp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=2.08 sb=2.08
xmdp7 dp dp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=2.08 sb=2.08
xmdp8 dp dp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=2.08 sb=2.08
xmxp1 dp dm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=2.08 sb=2.08
xmdm1 dm dm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=2.08 sb=2.08
xmdm2 dm dm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=2.08 sb=2.08
xmxm1 dm dp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=2.08 sb=2.08
xmxm2 dm dp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=2.08 sb=2.08
xmxm3 dm dp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=2.08 sb=2.08
xmxm4 dm dp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=2.08 sb=2.08
xmxm5 dm dp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=2.08 sb=2.08
xmxm6 dm dp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=2.08 sb=2.08
xmxm7 dm dp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=2.08 sb=2.08

* The edge gate beyond each drain strip is held off at VSS, so that the preamp nodes carry no dummy gates.
xmdpe dp VSS dp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.29 sb=3.87 m=9
xmdme dm VSS dm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.29 sb=3.87 m=9

* gain stage
* Two copies of a dm diode unit against one bias unit: at the balance each load unit carries a
* ninth of half the tail, 0.5 uA, so the copies match the source when dm reaches the balance and
* the stage trips there. At rest dm sits far below it and the copies are off. Firing, the stage
* draws the source current, which the quiescent current does not see.
xmgp stage IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=1.08 sb=1.08
xmgn1 stage dm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=2.08 sb=2.08
xmgn2 stage dm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=2.08 sb=2.08
xmgne stage VSS stage VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.29 sb=3.87 m=2

* output inverter
xmon OUT stage VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 sa=0.29 sb=0.29
* Strong PMOS for a high threshold, so that the stage has less to fall when the copies trip it.
xmop OUT stage VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 sa=0.29 sb=0.29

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
* node   wiring   current at rest          current fired
* IB     29 fF    1.0 uA                   1.0 uA
* ts     40 fF    8.5 uA                   8.5 uA
* tail   33 fF    8.5 uA                   8.5 uA
* dp     48 fF    most of the tail         little
* dm     34 fF    the rest, all in xmxm    most of the tail, in the dm diodes
* stage  12 fF    0                        1.0 uA
* OUT    3 fF     0                        0
*
* stage edges at ss_cold, about 20 fF on stage with the devices: falling from VDD to the inverter's
* 0.85 V on the copies' excess of about 1 uA, 15 ns; rising back on the 1 uA source, 17 ns
