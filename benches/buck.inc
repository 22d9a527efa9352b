* averaged buck with command feed-forward
* The modulator is not part of the IP, so it is ideal. L is chosen so that the
* inductor gains the load change while the enhancer slews the output, and it
* scales with the output capacitor to keep that balance and a Q of 10.
* C is above the stated minimum output capacitance of setting 1, the default.
.param cbuck=8.6n rload=5.3k

* switch node: command fed forward plus slow trim, limited to the rails
bswitch sw 0 v = max(0, min(3.6, v(cmd_src) + v(trim)))
lbuck sw vout {1.3m*cbuck/4.7n}
cout vout 0 {cbuck}
rload vout 0 {rload}

* slow integrating trim
gtrim 0 trim cmd_src vout 1u
ctrim trim 0 1n
rtrim trim 0 1g
