* Whole-receiver fixture: coil, external capacitors, supplies, load and the macro

* Series-tuned coil, EMF of peak amp between its ends, Q of 30
* A ramp bench moves the peak from amp to amp_end over tramp.
.param ramp_on=0 ramp_span=0 tramp0=0 tramp=1
BEMF emf0 ACN V='(amp + ramp_on*ramp_span*min(max((time-tramp0)/tramp,0),1)) * sin(2*pi*6.78e6*max(time-{temf},0))'
VCOIL emf0 emf 0
RCOIL emf c1 1.42
LCOIL c1 c2 1u
CTUNE c2 ACP 551p

* External capacitors, 20 mOhm each
COUT VREC xout 220n
RCOUT xout 0 20m
CF1 N1 xf1 100n
RCF1 xf1 0 20m
CF2 N2 xf2 100n
RCF2 xf2 N1 20m

* Steady start
* The run starts from 0 V on every node but the core rail and the reference
* (the decks' uic), and the macro powers up over tpower, two periods, while
* the holds below pull VREC, N1, N2 and the tuning capacitor to their levels
* within some 10 ns and the EMF is off. The operating point of the whole
* macro failed at random (doc/notes/convergence.rst), so it is reached this
* way instead. The holds then fade out around tpre through 50 mOhm. The tank
* starts at the zero crossing of its current, with the tuning capacitor at
* its peak, from the tank law: the EMF supplies the output power plus the
* coil loss, at pq of control current. With tank_fill at 0 the tank is not
* held, so it starts empty and builds up from the EMF, which temf may start
* earlier, and a tcharge above 0 ramps the held levels up over that time.
* Decks count their times from tpower.

* A ternary inside braces on a B-source line reaches the B-source parser as
* text and swallows the whole expression, so the switches are parameters.
.param tpower={2/6.78e6} temf={tpower}
.param tpre={tpower+20n} gpre=20 pq=0.4m tank_fill=1 tank_hold={min(tank_fill*1e6, 1)}
.func itank0() {tank_fill*(amp - sqrt(max(amp*amp - 8*1.42*vrec0*(iload+pq), 0)))/(2*1.42)}
.param tcharge=0 charge_ramp={tcharge > 0 ? 1 : 0} charge_span={max(tcharge, 1n)}
.func charged() {1 - charge_ramp*(1 - min(time/charge_span, 1))}
.func fade() {gpre*0.5*(1-tanh((time-tpre)/2n))}
BPREC VREC 0 I='(v(VREC)-vrec0*charged())*fade()'
BPRN1 N1 0 I='(v(N1)-n10*charged())*fade()'
BPRN2 N2 0 I='(v(N2)-n20*charged())*fade()'
BPRT c2 ACP I='(v(c2,ACP)+itank0()/(2*pi*6.78e6*551p)*cos(2*pi*6.78e6*max(time-tpower,0)))*fade()*tank_hold'
.ic v(VDD)={vdd} v(VREF)=1.2

* Solver
* Gear, because the trapezoidal method rang the coil loop into "timestep too
* small" at the EMF node. KLU cuts each iteration by about a fifth. Every
* node, device-internal ones too, gets 5 fF to ground: the kit's Schottky
* model has a substrate PNP whose internal collector node has no capacitance,
* and without it the clamps stopped every closed-loop run within 0.2 to 0.8 us.
* 10 GOhm on every node: the operating point converged at tt with it and not
* with 1 TOhm or 1 GOhm; it draws 0.3 nA a node at 3 V.
.option klu method=gear reltol=1e-3 rshunt=1e10 cshunt=5e-15 gmin=1e-11 itl1=1000 itl6=1000

* VDDA tied to VREC, through a probe for its current
VIQ VREC VDDA 0

* Core rail and reference, through their source impedance
VCORE vcore 0 {vdd}
RCORE vcore VDD 1
CCORE VDD 0 100n
VREF0 vref0 0 1.2
RREF vref0 VREF 10k
CREF VREF 0 10p

* Test-mode pins at core levels, through a driver's resistance
VTMEN tmen0 0 {tm_en*vdd}
RTMEN tmen0 TM_EN 1k
VTM1 tm10 0 {vdd*floor(tmode/2)}
RTM1 tm10 TM_MODE1 1k
VTM0 tm00 0 {vdd*(tmode-2*floor(tmode/2))}
RTM0 tm00 TM_MODE0 1k

* Observation pins, each into a pad's load
CSTATE1 STATE1 0 1p
CSTATE0 STATE0 0 1p
CPUP PUP 0 1p
CPDOWN PDOWN 0 1p

.include ../ip/rectifier.spice
* Boost intervals, swept by make sweep-vcr
.param boost_1x=20n boost_3x=25n
XDUT ACP ACN VREC N1 N2 VDDA VDD 0 VREF TM_EN TM_MODE1 TM_MODE0 STATE1 STATE0 PUP PDOWN rectifier
+ boost_1x={boost_1x} boost_3x={boost_3x}

