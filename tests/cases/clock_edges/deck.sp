* Coil clock edge count on a known clock
.param period={1/6.78e6} ratio=1 tsettle=0.5u tstop=2u
VREC VREC 0 3.0
.subckt clock_source clock_period=1u
VCLK clk 0 pulse(0 3 10n 1n 1n {clock_period/2-1n} {clock_period})
RCLK clk 0 1meg
.ends
XDUT clock_source clock_period={period*ratio}
.csparam tsettle_cs={tsettle}
.csparam tstop_cs={tstop}
.tran 1n {tstop}
.control
run
.endc
.include ../../../bench/clock_edges.spice
.end
