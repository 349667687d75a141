* cmp_n1: active-diode comparator against N1, input steered by SEL

.subckt cmp_n1 VDDA GND N1 ACP ACN SEL IB EN OUT

* enable and select
XMENP ENB EN VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u
XMENN ENB EN GND GND sg13_hv_nmos w=0.5u l=0.45u
XMSLP SELB SEL VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u
XMSLN SELB SEL GND GND sg13_hv_nmos w=0.5u l=0.45u

* bias, every NMOS source on S
XMEN S EN GND GND sg13_hv_nmos w=4u l=0.45u
XMBD IB IB S GND sg13_hv_nmos w=0.5u l=0.5u

* level shift toward VDDA
* N1 sits near VDDA/2, where neither a common-gate stage nor a plain pair
* has headroom at VDDA 1.4 V (ss, 0 C). Each divider lifts its input by 0.6
* of the way to VDDA, so the pairs below see 0.4 of the difference. Each
* divider has its own top switch, so none ties N1, ACP and ACN together
* while the block is off. All three are drawn alike, so XB and the sensed
* nodes see exactly the same ratio.
* 150k over 225k: XP lags ACP by about 1.2 ns (tt)
XMTR VR ENB VDDA VDDA sg13_hv_pmos w=2u l=0.4u
XRRT VR XB GND rhigh w=0.5u l=25u b=1
XRRB XB N1 GND rhigh w=0.5u l=25u b=2
* 1 pF holds XB against the swing of O, which reaches it through both
* reference gates. It is split 3:2 like the divider, so XB takes its level
* at once when the block is enabled.
XCXBT VR XB cap_cmim w=20u l=20u
XCXBB XB N1 cap_cmim w=16.3u l=16.3u
XMTP VP ENB VDDA VDDA sg13_hv_pmos w=2u l=0.4u
XRPT VP XP GND rhigh w=0.5u l=25u b=1
XRPB XP ACP GND rhigh w=0.5u l=25u b=2
XMTN VN ENB VDDA VDDA sg13_hv_pmos w=2u l=0.4u
XRNT VN XN GND rhigh w=0.5u l=25u b=1
XRNB XN ACN GND rhigh w=0.5u l=25u b=2

* input pairs, tail steered by SEL
* 4.08u against 4u: OUT rises 8 mV and falls 6 mV above N1 (tt, N1 1.5 V)
XMSP M XP TP GND sg13_hv_nmos w=4u l=0.5u
XMRP O XB TP GND sg13_hv_nmos w=4.08u l=0.5u
XMSN M XN TN GND sg13_hv_nmos w=4u l=0.5u
XMRN O XB TN GND sg13_hv_nmos w=4.08u l=0.5u
XMTSP TP SEL TT GND sg13_hv_nmos w=2u l=0.45u
XMTSN TN SELB TT GND sg13_hv_nmos w=2u l=0.45u
* 24 uA, because the first stage slews its output by the input imbalance
* alone, and at 8 uA it let go some 12 ns after zero current in the receiver
XMTAIL TT IB S GND sg13_hv_nmos w=6u l=0.5u

* load, O high while the selected input is above N1
XMMD M M VDDA VDDA sg13_hv_pmos w=4u l=0.5u
XMMO O M VDDA VDDA sg13_hv_pmos w=4u l=0.5u

* O clamp
* With the sensed input low, the reference side takes the whole tail and
* pulls O down toward the tails. That swing reaches XB through the
* reference gates, and the 1 pF holds the error for longer than a
* conduction half-cycle, so we hold O about a threshold below M. At balance
* O sits at M and the clamp is off.
* 2u: O stays above 1.25 V (tt, 3.0 V)
XMOC VDDA M O GND sg13_hv_nmos w=2u l=0.45u

* second stage and output, 6 uA
* Z is held high while EN is low, so OUT stays low and the inverter draws
* no current.
XMCS Z O VDDA VDDA sg13_hv_pmos w=4u l=0.5u
XMZK Z IB S GND sg13_hv_nmos w=1.5u l=0.5u
XMZUP Z EN VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u
XMOP OUT Z VDDA VDDA sg13_hv_pmos w=2u l=0.4u
XMON OUT Z GND GND sg13_hv_nmos w=1u l=0.45u

.ends cmp_n1
