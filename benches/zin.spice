* neutraliser input impedance at three line levels
.param level=0.32

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vbn vbp vdd 0 bias

* LINE HELD AT A DC LEVEL
* The 1 kH feed holds the level at DC and is open from 1 MHz up.
vline line 0 {level}
lfeed line in 1k
iprobe 0 in dc 0 ac 1

xnic in x x vbn vbp vdd 0 nic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1meg 10g
wrdata zin.dat v(in) v(x)
alterparam level=0.12
reset
ac dec 50 1meg 10g
wrdata zin_bottom.dat v(in) v(x)
alterparam level=0.52
reset
ac dec 50 1meg 10g
wrdata zin_top.dat v(in) v(x)
.endc
.end
