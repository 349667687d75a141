* Coil clock edges a cycle from tsettle_cs to tstop_cs, for the bench that includes it
.control
let count = length(time)
let clock_high = v(xdut.clk) gt v(VREC)/2
let toggled = abs(clock_high[1,count-1] - clock_high[0,count-2])
let in_window = time[1,count-1] ge tsettle_cs
let edges_per_cycle = mean(toggled*in_window)*(count-1)/(6.78e6*(tstop_cs-tsettle_cs))
echo "edges_per_cycle = $&edges_per_cycle"
.endc
