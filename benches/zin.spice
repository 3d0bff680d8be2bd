* neutraliser input impedance at five line levels
.param level=0.32

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vbn vbp vbt vbx vbcn vdd 0 bias

* LINE HELD AT A DC LEVEL
* The 1 kH feed holds the level at DC and is open from 1 MHz up.
vline line 0 {level}
lfeed line in 1k
iprobe 0 in dc 0 ac 1

xnic in x x vbn vbt vbx vbcn vdd 0 nic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LEVELS
* The ends of the range come first after mid-range, and the level is the
* last part of each file name.
foreach point 0.32 0.12 0.52 0.22 0.42
  alterparam level=$point
  reset
  ac dec 50 1meg 10g
  wrdata zin_$point v(in) v(x)
end
.endc
.end
