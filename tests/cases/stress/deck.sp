stress test deck
* ----------------------------------------------------------------------------
* deck.sp  reduced stress deck for the measurement tests
* ----------------------------------------------------------------------------
vdd vdd 0 2.0
xdut vdd 0 outp track
+ hold vref sar_cdac
.end
