* 6.78 MHz 1X/2X/3X regulating rectifier, top level

.include power_stage.spice
.include gate_logic.spice
.include cmp_ad.spice
.include cmp_n1.spice
.include cmp_n2.spice
.include clk_cmp.spice
.include bias.spice
.include startup_det.spice
.include cmp1.spice
.include window.spice
.include duty_det.spice
.include lsup.spice
.include lsdn.spice
.include controller.spice

.subckt rectifier ACP ACN VREC N1 N2 VDDA VDD GND VREF TM_EN TM_MODE1 TM_MODE0 STATE1 STATE0 PUP PDOWN
+ boost_1x=20n boost_3x=25n

* Bias and start-up
XBIAS VDDA GND bgood ibcmp2 ibcmp3 ibcmp4 ibcmp5 ibclk ibcmp1 ibwin ibduty ibdly bias
XSTD VDDA GND st startup_det

* Clock and active-diode comparators
* Every sense leg hangs on VDDA, which is tied to VREC outside the macro, so
* the control current is measured in one pin.
XCLK VDDA GND ACP ACN ibclk clk clk_cmp
XCMP2 VDDA GND VDDA ACN ibcmp2 run_h c2 cmp_ad
XCMP3 VDDA GND VDDA ACP ibcmp3 run_h c3 cmp_ad
XCMP4 VDDA GND N1 ACP ACN sel ibcmp4 run_h c4 cmp_n1
XCMP5 VDDA GND N2 ACP ACN sel ibcmp5 top_h c5 cmp_n2

* Loop sensing
XCMP1 VDDA GND VDDA VREF ibcmp1 low_h cmp1
XWIN VDDA GND VDDA VREF ibwin hi_h lo_h window
XDUTY VDDA GND ibduty dither_h drst_h pup_h pdown_h duty_det

* Gate logic and power stage
XGL VDDA GND clk run_h st cl0_h cl1_h ch0_h ch1_h bst_h c2 c3 c4 c5 ibdly sel
+ on_mn1 on_mn2 on_mp1 on_mp2 on_mp3 on_s5 on_s6 on_s7 gate_logic
+ boost_1x={boost_1x} boost_3x={boost_3x}
XPS ACP ACN VREC N1 N2 GND on_mn1 on_mn2 on_mp1 on_mp2 on_mp3 on_s5 on_s6 on_s7 power_stage

* Down to the core
XDCLK VDD VDDA GND clk clk_c lsdn
XDST VDD VDDA GND st st_c lsdn
XDBG VDD VDDA GND bgood bgood_c lsdn
XDLOW VDD VDDA GND low_h low_c lsdn
XDHI VDD VDDA GND hi_h hi_c lsdn
XDLO VDD VDDA GND lo_h lo_c lsdn
XDPU VDD VDDA GND pup_h pup_c lsdn
XDPD VDD VDDA GND pdown_h pdown_c lsdn

* State controller on the core rail
XCTL VDD GND clk_c st_c bgood_c low_c hi_c lo_c pup_c pdown_c TM_EN TM_MODE1 TM_MODE0
+ cl0_c cl1_c ch0_c ch1_c bst_c run_c top_c dither_c drst_c STATE1 STATE0 PUP PDOWN controller

* Up to VDDA
XUL0 VDD VDDA GND cl0_c cl0_h lsup
XUL1 VDD VDDA GND cl1_c cl1_h lsup
XUH0 VDD VDDA GND ch0_c ch0_h lsup
XUH1 VDD VDDA GND ch1_c ch1_h lsup
XUB VDD VDDA GND bst_c bst_h lsup
XURUN VDD VDDA GND run_c run_h lsup
XUTOP VDD VDDA GND top_c top_h lsup
XUDI VDD VDDA GND dither_c dither_h lsup
XUDR VDD VDDA GND drst_c drst_h lsup

.ends
