* Atinc column channel
.subckt channel col out trk vdd vss

* BLOCKS
xbias vbn vbp vbt vbx vbcn vdd vss bias
xnic col x x vbn vbt vbx vbcn vdd vss nic
xswitch col hold trk vdd vss switch
xbuffer hold out vbp vdd vss buffer

* ESTIMATED WIRE LOADS
* The line runs from the column pin past the neutraliser to the switch.
cwire_col col vss 30f
cwire_hold hold vss 10f
cwire_out out vss 15f
cwire_vbp vbp vss 20f
cwire_vbt vbt vss 20f
cwire_vbx vbx vss 20f
cwire_vbcn vbcn vss 20f

.ends
