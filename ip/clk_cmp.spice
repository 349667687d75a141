* clk_cmp: coil clock comparator, CLK high while ACP is above ACN

.subckt clk_cmp VDDA GND ACP ACN IB CLK

* bias, 2 uA in, PMOS bias at 1 uA
XMBIAS IB IB GND GND sg13_hv_nmos w=4u l=2u
XMPK PB IB GND GND sg13_hv_nmos w=2u l=2u
XMPD PB PB VDDA VDDA sg13_hv_pmos w=2u l=2u

* input dividers by four
* 750k over 250k with 30 fF over 90 fF, so the divided edge is as fast as the coil edge
XRPT ACP PD GND rhigh w=0.5u l=42u b=5
XRPB PD GND GND rhigh w=0.5u l=42u b=1
XCPT ACP PD cap_cmim w=4.5u l=4.5u
XCPB PD GND cap_cmim w=7u l=7u
XRNT ACN ND GND rhigh w=0.5u l=42u b=5
XRNB ND GND GND rhigh w=0.5u l=42u b=1
XCNT ACN ND cap_cmim w=4.5u l=4.5u
XCNB ND GND cap_cmim w=7u l=7u

* input pair, 4 uA tail
XMTAIL TAIL PB VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2
XMINN MIRROR ND TAIL TAIL sg13_hv_pmos w=4u l=0.5u
XMINP STAGE1 PD TAIL TAIL sg13_hv_pmos w=4u l=0.5u

* mirror load with switched ratio
* 0.82 of the diode current while CLK is low and 1.02 while it is high give
* about 60 mV of hysteresis each way at ACP minus ACN. The ratios are not
* centred on one because the second stage adds about 40 mV of offset.
XMDIODE MIRROR MIRROR GND GND sg13_hv_nmos w=2u l=1u
XMOUT STAGE1 MIRROR GND GND sg13_hv_nmos w=1.64u l=1u
XMHYST STAGE1 MIRROR HYST GND sg13_hv_nmos w=0.4u l=1u
XMHSW HYST CLK GND GND sg13_hv_nmos w=0.5u l=0.45u

* second stage, about 3 uA pull-up
XMGAIN SIGN STAGE1 GND GND sg13_hv_nmos w=1u l=0.45u
XMLOAD SIGN PB VDDA VDDA sg13_hv_pmos w=1u l=0.5u

* ground detectors
* Each terminal is the source of a common-gate NMOS whose gate sits at the
* voltage of a five times wider device carrying 0.25 uA. At the end of a
* half-cycle the free terminal crosses the held one near GND and runs onto its
* clamp, while the divided pair sees only a quarter of the clamp drop. Once a
* terminal is 0.1 to 0.2 V below GND its detector pulls its PMOS diode down,
* and the copy drives STAGE1 (ACP) or SIGN (ACN) with several uA. The result
* still passes the blanking of the latch. A held terminal below GND only
* confirms the present state.
XMDBL DETECT_BIAS PB VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XMDB DETECT_BIAS DETECT_BIAS GND GND sg13_hv_nmos w=5u l=1u
* 150 fF holds it within 15 mV through the terminal edges
XCDB DETECT_BIAS GND cap_cmim w=10u l=10u
* 1u/1u: 17 to 23 uA at -0.45 V, within what the PMOS diode carries at VDDA 1.4 V
XMDP DETECT_P DETECT_BIAS ACP GND sg13_hv_nmos w=1u l=1u
XMDPL DETECT_P DETECT_P VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMDPC STAGE1 DETECT_P VDDA VDDA sg13_hv_pmos w=2u l=0.4u
XMDN DETECT_N DETECT_BIAS ACN GND sg13_hv_nmos w=1u l=1u
XMDNL DETECT_N DETECT_N VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMDNC SIGN DETECT_N VDDA VDDA sg13_hv_pmos w=2u l=0.4u
* A few nA hold each diode node below VDDA while its terminal is high. Without
* them the node floats and an edge of the terminal lifts it past VDDA.
XMDPK DETECT_P DETECT_BIAS GND GND sg13_hv_nmos w=0.5u l=8u
XMDNK DETECT_N DETECT_BIAS GND GND sg13_hv_nmos w=0.5u l=8u

* blanking timers, 0.5 uA each
* RISE is released when CLK rises and enables the pull-up of LATCH once it
* has fallen by a PMOS threshold. FALL does the same for the pull-down
* after CLK falls. Each trip sits a threshold from its own rail, so the time
* does not depend on VDDA.
* The capacitors are PMOS in accumulation rather than MIM. Their oxide
* follows the MOS corner and partly offsets the threshold spread, where a
* MIM capacitor would add its own 10%. XMCRISE needs its own n-well on RISE,
* whose junction to the substrate the model leaves out.
XMRRISE RISE CLK VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u
XMSRISE RISE IB GND GND sg13_hv_nmos w=1u l=2u
* 3.15u with the wider latch devices: 42 to 46 ns at tt in the block bench, inside the 73.7 ns half-cycle
XMCRISE RISE VDDA RISE RISE sg13_hv_pmos w=4u l=3.15u
XMRFALL FALL CLK GND GND sg13_hv_nmos w=0.5u l=0.45u
XMSFALL FALL PB VDDA VDDA sg13_hv_pmos w=1u l=2u
XMCFALL GND FALL GND GND sg13_hv_pmos w=4u l=3.15u

* latch
* Each side passes SIGN to LATCH only through its timer or, to hold the
* present state, through the CLK device. The timers never enable both
* sides at once, so a slow SIGN or timer draws no crowbar current.
* The timer devices are wide because half a cycle after an edge their gates
* are only about 0.25 V past threshold.
XMPSIGN UP SIGN VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMPTIME LATCH RISE UP VDDA sg13_hv_pmos w=4u l=0.4u
XMPHOLD LATCH CLK UP VDDA sg13_hv_pmos w=0.5u l=0.4u
XMNSIGN DOWN SIGN GND GND sg13_hv_nmos w=0.5u l=0.45u
XMNTIME LATCH FALL DOWN GND sg13_hv_nmos w=4u l=0.45u
XMNHOLD LATCH CLK DOWN GND sg13_hv_nmos w=0.5u l=0.45u

* clock driver, 50 fF
XMOUTP CLK LATCH VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMOUTN CLK LATCH GND GND sg13_hv_nmos w=0.5u l=0.45u

.ends clk_cmp
