* arnbb top level
.include bias.spice
.include level_shift.spice
.include comparator.spice
.include driver.spice
.include sources.spice

.subckt arnbb VDD VSS EN VREF VCMD VSNS IOUT UP DN HYS1 HYS0
xbias VDD VSS EN VREF sok rdy ibcu ibcd ibls ibsp ibsn bias
xshift VDD VSS EN VCMD VSNS ibls HYS1 HYS0 rqu rqd cmdu snsu cmdd snsd level_shift
xcmpu VDD VSS EN cmdu snsu ibcu cu comparator
xcmpd VDD VSS EN snsd cmdd ibcd cd comparator
xdrv VDD VSS EN rdy cu cd push pull UP DN rqu rqd driver
xsrc VDD VSS EN push pull ibsp ibsn IOUT sok sources

* wire loads
cw1 cmdu VSS 30f
cw2 snsu VSS 30f
cw3 cmdd VSS 30f
cw4 snsd VSS 30f
cw5 cu VSS 5f
cw6 cd VSS 5f
cw7 push VSS 20f
cw8 pull VSS 20f
cw9 rdy VSS 10f
cw10 sok VSS 10f
cw11 ibcu VSS 10f
cw12 ibcd VSS 10f
cw13 ibls VSS 10f
cw14 ibsp VSS 20f
cw15 ibsn VSS 20f
cw16 rqu VSS 20f
cw17 rqd VSS 20f
.ends arnbb
