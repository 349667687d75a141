* Gate logic on VDDA: configuration register, break-before-make, boost intervals, lockout

* Cells
.subckt gl_inv a y vdda gnd wn=0.5u wp=1u
XMP y a vdda vdda sg13_hv_pmos w={wp} l=0.4u
XMN y a gnd gnd sg13_hv_nmos w={wn} l=0.45u
.ends

.subckt gl_nand2 a b y vdda gnd
XMPA y a vdda vdda sg13_hv_pmos w=1u l=0.4u
XMPB y b vdda vdda sg13_hv_pmos w=1u l=0.4u
XMNA y a m gnd sg13_hv_nmos w=1u l=0.45u
XMNB m b gnd gnd sg13_hv_nmos w=1u l=0.45u
.ends

.subckt gl_nor2 a b y vdda gnd wn=0.5u wp=2u
XMPA m a vdda vdda sg13_hv_pmos w={wp} l=0.4u
XMPB y b m vdda sg13_hv_pmos w={wp} l=0.4u
XMNA y a gnd gnd sg13_hv_nmos w={wn} l=0.45u
XMNB y b gnd gnd sg13_hv_nmos w={wn} l=0.45u
.ends

.subckt gl_nor3 a b c y vdda gnd
XMPA m1 a vdda vdda sg13_hv_pmos w=3u l=0.4u
XMPB m2 b m1 vdda sg13_hv_pmos w=3u l=0.4u
XMPC y c m2 vdda sg13_hv_pmos w=3u l=0.4u
XMNA y a gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XMNB y b gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XMNC y c gnd gnd sg13_hv_nmos w=0.5u l=0.45u
.ends

.subckt gl_nand4 a b c d y vdda gnd
XMPA y a vdda vdda sg13_hv_pmos w=1u l=0.4u
XMPB y b vdda vdda sg13_hv_pmos w=1u l=0.4u
XMPC y c vdda vdda sg13_hv_pmos w=1u l=0.4u
XMPD y d vdda vdda sg13_hv_pmos w=1u l=0.4u
XMNA y a m1 gnd sg13_hv_nmos w=1.5u l=0.45u
XMNB m1 b m2 gnd sg13_hv_nmos w=1.5u l=0.45u
XMNC m2 c m3 gnd sg13_hv_nmos w=1.5u l=0.45u
XMND m3 d gnd gnd sg13_hv_nmos w=1.5u l=0.45u
.ends

* y = not(a or (b and c))
.subckt gl_aoi21 a b c y vdda gnd
XMPA m a vdda vdda sg13_hv_pmos w=2u l=0.4u
XMPB y b m vdda sg13_hv_pmos w=2u l=0.4u
XMPC y c m vdda sg13_hv_pmos w=2u l=0.4u
XMNA y a gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XMNB y b n gnd sg13_hv_nmos w=1u l=0.45u
XMNC n c gnd gnd sg13_hv_nmos w=1u l=0.45u
.ends

* y = not((a or b) and (c or d))
.subckt gl_oai22 a b c d y vdda gnd
XMPA m1 a vdda vdda sg13_hv_pmos w=2u l=0.4u
XMPB y b m1 vdda sg13_hv_pmos w=2u l=0.4u
XMPC m2 c vdda vdda sg13_hv_pmos w=2u l=0.4u
XMPD y d m2 vdda sg13_hv_pmos w=2u l=0.4u
XMNA y a n gnd sg13_hv_nmos w=1u l=0.45u
XMNB y b n gnd sg13_hv_nmos w=1u l=0.45u
XMNC n c gnd gnd sg13_hv_nmos w=1u l=0.45u
XMND n d gnd gnd sg13_hv_nmos w=1u l=0.45u
.ends

* y = not((a or b) and (c or d) and e)
.subckt gl_oai221 a b c d e y vdda gnd
XMPA m1 a vdda vdda sg13_hv_pmos w=2u l=0.4u
XMPB y b m1 vdda sg13_hv_pmos w=2u l=0.4u
XMPC m2 c vdda vdda sg13_hv_pmos w=2u l=0.4u
XMPD y d m2 vdda sg13_hv_pmos w=2u l=0.4u
XMPE y e vdda vdda sg13_hv_pmos w=1u l=0.4u
XMNA y a n1 gnd sg13_hv_nmos w=1.5u l=0.45u
XMNB y b n1 gnd sg13_hv_nmos w=1.5u l=0.45u
XMNC n1 c n2 gnd sg13_hv_nmos w=1.5u l=0.45u
XMND n1 d n2 gnd sg13_hv_nmos w=1.5u l=0.45u
XMNE n2 e gnd gnd sg13_hv_nmos w=1.5u l=0.45u
.ends

.subckt gl_tg a b en enb vdda gnd
XMN a en b gnd sg13_hv_nmos w=0.5u l=0.45u
XMP a enb b vdda sg13_hv_pmos w=1u l=0.4u
.ends

* Latch, transparent while en is high; q is the stored node, held by a weak keeper
.subckt gl_latch d en enb q qb vdda gnd
XTN d en q gnd sg13_hv_nmos w=0.5u l=0.45u
XTP d enb q vdda sg13_hv_pmos w=1u l=0.4u
XMP qb q vdda vdda sg13_hv_pmos w=1u l=0.4u
XMN qb q gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XKP q qb vdda vdda sg13_hv_pmos w=0.3u l=2u
XKN q qb gnd gnd sg13_hv_nmos w=0.3u l=3u
.ends

* Break-before-make delays: an inverter whose one edge is slowed by a long device into a capacitor.
* The slow node drives a single small gate, so the crowbar current stays short.
.subckt gl_slowrise a y vdda gnd
XMP y a vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XMN y a gnd gnd sg13_hv_nmos w=0.5u l=0.45u
XC y gnd cap_cmim w=3.5u l=3.5u
.ends

.subckt gl_slowfall a y vdda gnd
XMP y a vdda vdda sg13_hv_pmos w=1u l=0.4u
XMN y a gnd gnd sg13_hv_nmos w=0.3u l=3.5u
XC y gnd cap_cmim w=3.5u l=3.5u
.ends

.subckt gate_logic VDDA GND CLK RUN ST CL0 CL1 CH0 CH1 BST C2 C3 C4 C5 IBDLY SEL
+ ON_MN1 ON_MN2 ON_MP1 ON_MP2 ON_MP3 ON_S5 ON_S6 ON_S7 boost_1x=20n boost_3x=25n

* Phases
XPB CLK phase_b VDDA GND gl_inv
XPA phase_b SEL VDDA GND gl_inv wn=1u wp=2u

* Run gate and phase windows
* Each window opens a break-before-make after its phase starts and closes at once.
XRUN RUN ST run_n VDDA GND gl_nand2
XRA run_n phase_b open_a VDDA GND gl_nor2
XRB run_n SEL open_b VDDA GND gl_nor2
XDA open_a delay_a VDDA GND gl_slowfall
XDB open_b delay_b VDDA GND gl_slowfall
XHA delay_a window_a VDDA GND gl_inv
XHB delay_b window_b VDDA GND gl_inv

* S5 holds ACN on N1 a break-before-make after RUN or ST falls
XPSV run_n passive_n VDDA GND gl_slowfall

* Configuration register
* It opens only once the phase B window has closed, so a new code never meets an old window.
XLEN phase_b window_b load VDDA GND gl_nor2
XLENI load load_n VDDA GND gl_inv
XRL0 CL0 load load_n low0 low0_n VDDA GND gl_latch
XRL1 CL1 load load_n low1 low1_n VDDA GND gl_latch
XRH0 CH0 load load_n high0 high0_n VDDA GND gl_latch
XRH1 CH1 load load_n high1 high1_n VDDA GND gl_latch
XRB BST load load_n boost boost_n VDDA GND gl_latch

* Boost timer
* A mirrored current discharges the ramp of the open window from VDDA. The detector
* flips near one NMOS threshold above ground, so the interval scales with VDDA - Vtn,
* which offsets the spread of the MIM capacitor over the corners. Each ramp is reset
* for the whole of the other half-cycle, so it always starts from VDDA.
.param cramp={sqrt(max(4e-12, (boost_3x - 10.1n)*2.25e-3))}
.param wextra={5.95u*((boost_3x - 7.3n)/(boost_1x - 7.3n) - 1)}
XMBD IBDLY IBDLY GND GND sg13_hv_nmos w=2u l=2u
XMSB sink IBDLY GND GND sg13_hv_nmos w=6u l=2u
XMSX sink IBDLY extra1 GND sg13_hv_nmos w={wextra} l=2u
* extra current in 1X only (low GND, high VREC)
XMS1 extra1 high1 extra2 GND sg13_hv_nmos w=1u l=0.45u
XMS2 extra2 low1_n extra3 GND sg13_hv_nmos w=1u l=0.45u
XMS3 extra3 low0_n GND GND sg13_hv_nmos w=1u l=0.45u
* The sink moves to the new ramp at the clock edge, while that ramp is still held at VDDA,
* so the charge of the sink node never lands on a running ramp.
XMGA ramp_a open_a sink GND sg13_hv_nmos w=1u l=0.45u
XMGB ramp_b open_b sink GND sg13_hv_nmos w=1u l=0.45u
XMRA ramp_a window_a VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u
XMRB ramp_b window_b VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u
XCRA ramp_a GND cap_cmim w={cramp} l={cramp}
XCRB ramp_b GND cap_cmim w={cramp} l={cramp}
* elapsed rises once the ramp of the open window is below threshold; the other ramp is high
XMBN load_bias IBDLY GND GND sg13_hv_nmos w=1u l=2u
XMBP load_bias load_bias VDDA VDDA sg13_hv_pmos w=1u l=0.5u
XMDL elapsed load_bias VDDA VDDA sg13_hv_pmos w=4u l=0.5u ng=2
XMDA elapsed ramp_a elapsed_stack GND sg13_hv_nmos w=1u l=0.45u
XMDB elapsed_stack ramp_b GND GND sg13_hv_nmos w=1u l=0.45u

* Boost windows
XBN boost_n elapsed boosting VDDA GND gl_nor2
XPE boosting pending_slow VDDA GND gl_slowrise
XPEI pending_slow pending VDDA GND gl_inv
XPEN pending pending_n VDDA GND gl_inv
XWP window_b window_a boosting hold_acp_n VDDA GND gl_aoi21
XWN window_a window_b boosting hold_acn_n VDDA GND gl_aoi21

* Comparator of the high node
XCV3 C3 compare_vrec SEL phase_b VDDA GND gl_tg
XCV2 C2 compare_vrec phase_b SEL VDDA GND gl_tg
XCM3 compare_vrec compare_upper high0 high0_n VDDA GND gl_tg
XCM5 C5 compare_upper high0_n high0 VDDA GND gl_tg
XCH compare_upper compare high1 high1_n VDDA GND gl_tg
XCH4 C4 compare high1_n high1 VDDA GND gl_tg

* High side windows
XHPW free_a compare pending_n window_a high_acp_n VDDA GND gl_nand4
XHNW free_b compare pending_n window_b high_acn_n VDDA GND gl_nand4

* Lockout
* seen_a and seen_b are dynamic for one half-cycle; their capacitors keep the gate kicks small.
XSAP seen_a high_acp_n VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u
XSAN seen_a phase_b GND GND sg13_hv_nmos w=0.5u l=0.45u
XCSA seen_a GND cap_cmim w=2.5u l=2.5u
XSBP seen_b high_acn_n VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u
XSBN seen_b SEL GND GND sg13_hv_nmos w=0.5u l=0.45u
XCSB seen_b GND cap_cmim w=2.5u l=2.5u
XLKA high_acp_n seen_a free_a VDDA GND gl_nand2
XLKB high_acn_n seen_b free_b VDDA GND gl_nand2

* Switch requests
* The low code is never 3 and the high code never 0, so N1 and N2 each decode from one bit.
XOMN1 low1 low0 hold_acp_n ON_MN1 VDDA GND gl_nor3
XOMN2 low1 low0 hold_acn_n ON_MN2 VDDA GND gl_nor3
XOMP1 high1_n high0_n high_acp_n ON_MP1 VDDA GND gl_nor3
XOMP2 high1_n high0_n high_acn_n ON_MP2 VDDA GND gl_nor3
XOMP3 low0_n hold_acp_n high1 high_acp_n ON_MP3 VDDA GND gl_oai22
XOS6 low1_n hold_acp_n high0 high_acp_n ON_S6 VDDA GND gl_oai22
XOS7 low1_n hold_acn_n high0 high_acn_n ON_S7 VDDA GND gl_oai22
XOS5 low0_n hold_acn_n high1 high_acn_n passive_n ON_S5 VDDA GND gl_oai221

.ends
