* Atinc column channel
.subckt channel col out trk vdd vss

* BLOCKS
xbias vbn vbp vdd vss bias
xnic col x x vbn vbp vdd vss nic
xswitch col hold trk vdd vss switch
xbuffer hold out vbp vdd vss buffer

* ESTIMATED WIRE LOADS
* The line runs from the column pin past the neutraliser to the switch.
cwire_col col vss 30f
cwire_hold hold vss 10f
cwire_out out vss 15f
cwire_vbp vbp vss 20f

.ends
