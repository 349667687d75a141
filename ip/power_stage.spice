* Power stage: eight switches, Schottky clamps and gate drivers

* Gate drivers on VREC, one inverter chain a switch, with the widths written
* out so that LVS compares every device. The earlier stages are the last one
* divided by 7, 40 and, in a four-stage chain, 200 (a taper of about 6), and
* the last stage sets the gate edge (2 ns into the switch). Four stages give a
* gate in phase with ON, three an inverted one.

* Mn1 and Mn2
.subckt drv_mn on gate vrec gnd
XMP1 a on vrec vrec sg13_hv_pmos w=0.5u l=0.4u ng=1
XMN1 a on gnd gnd sg13_hv_nmos w=0.2u l=0.45u ng=1
XMP2 b a vrec vrec sg13_hv_pmos w=2.5u l=0.4u ng=1
XMN2 b a gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XMP3 c b vrec vrec sg13_hv_pmos w=14.285714u l=0.4u ng=1
XMN3 c b gnd gnd sg13_hv_nmos w=5.714286u l=0.45u ng=1
XMP4 gate c vrec vrec sg13_hv_pmos w=100u l=0.4u ng=10
XMN4 gate c gnd gnd sg13_hv_nmos w=40u l=0.45u ng=4
.ends

* Mp1 and Mp2
.subckt drv_mp on gate vrec gnd
XMP1 a on vrec vrec sg13_hv_pmos w=5.625u l=0.4u ng=1
XMN1 a on gnd gnd sg13_hv_nmos w=2.25u l=0.45u ng=1
XMP2 b a vrec vrec sg13_hv_pmos w=32.142857u l=0.4u ng=3
XMN2 b a gnd gnd sg13_hv_nmos w=12.857143u l=0.45u ng=1
XMP3 gate b vrec vrec sg13_hv_pmos w=225u l=0.4u ng=22
XMN3 gate b gnd gnd sg13_hv_nmos w=90u l=0.45u ng=9
.ends

* NMOS halves of Mp3 and S5
.subckt drv_n1n on gate vrec gnd
XMP1 a on vrec vrec sg13_hv_pmos w=0.875u l=0.4u ng=1
XMN1 a on gnd gnd sg13_hv_nmos w=0.35u l=0.45u ng=1
XMP2 b a vrec vrec sg13_hv_pmos w=4.375u l=0.4u ng=1
XMN2 b a gnd gnd sg13_hv_nmos w=1.75u l=0.45u ng=1
XMP3 c b vrec vrec sg13_hv_pmos w=25u l=0.4u ng=2
XMN3 c b gnd gnd sg13_hv_nmos w=10u l=0.45u ng=1
XMP4 gate c vrec vrec sg13_hv_pmos w=175u l=0.4u ng=17
XMN4 gate c gnd gnd sg13_hv_nmos w=70u l=0.45u ng=7
.ends

* PMOS halves of Mp3 and S5
.subckt drv_n1p on gate vrec gnd
XMP1 a on vrec vrec sg13_hv_pmos w=3.75u l=0.4u ng=1
XMN1 a on gnd gnd sg13_hv_nmos w=1.5u l=0.45u ng=1
XMP2 b a vrec vrec sg13_hv_pmos w=21.428571u l=0.4u ng=2
XMN2 b a gnd gnd sg13_hv_nmos w=8.571429u l=0.45u ng=1
XMP3 gate b vrec vrec sg13_hv_pmos w=150u l=0.4u ng=15
XMN3 gate b gnd gnd sg13_hv_nmos w=60u l=0.45u ng=6
.ends

* S6 and S7
.subckt drv_n2 on gate vrec gnd
XMP1 a on vrec vrec sg13_hv_pmos w=9.25u l=0.4u ng=1
XMN1 a on gnd gnd sg13_hv_nmos w=3.75u l=0.45u ng=1
XMP2 b a vrec vrec sg13_hv_pmos w=52.857143u l=0.4u ng=5
XMN2 b a gnd gnd sg13_hv_nmos w=21.428571u l=0.45u ng=2
XMP3 gate b vrec vrec sg13_hv_pmos w=370u l=0.4u ng=37
XMN3 gate b gnd gnd sg13_hv_nmos w=150u l=0.45u ng=15
.ends

.subckt power_stage ACP ACN VREC N1 N2 GND ON_MN1 ON_MN2 ON_MP1 ON_MP2 ON_MP3 ON_S5 ON_S6 ON_S7

* Low sides to GND
* 2000u: 0.6 ohm at 3 V drive, tt; 4 pF of gate
XMN1 ACP g_mn1 GND GND sg13_hv_nmos w=2000u l=0.45u ng=100
XMN2 ACN g_mn2 GND GND sg13_hv_nmos w=2000u l=0.45u ng=100

* High sides to VREC, wells on VREC
* 7500u: 0.87 ohm at ss_cold, because Mp1 closes the top path of 3X; 12 pF of gate
XMP1 ACP g_mp1 VREC VREC sg13_hv_pmos w=7500u l=0.4u ng=375
XMP2 ACN g_mp2 VREC VREC sg13_hv_pmos w=7500u l=0.4u ng=375

* N1 transmission gates
* N1 sits at VREC/3 in 3X, where the NMOS half carries most of the current
* with 1.9 V of drive, and at VREC/2 in 2X, where both halves share it.
* 3500u and 5000u: 0.9 ohm at VREC/3, ss_cold
XMP3N ACP g_mp3n N1 GND sg13_hv_nmos w=3500u l=0.45u ng=175
XMP3P ACP g_mp3p N1 VREC sg13_hv_pmos w=5000u l=0.4u ng=250
XS5N ACN g_s5n N1 GND sg13_hv_nmos w=3500u l=0.45u ng=175
XS5P ACN g_s5p N1 VREC sg13_hv_pmos w=5000u l=0.4u ng=250

* N2 switches, PMOS only at about 2 V
* 13000u: 0.9 ohm at ss_cold, with 1 V of back bias from the well on VREC
XS6 ACP g_s6 N2 VREC sg13_hv_pmos w=13000u l=0.4u ng=650
XS7 ACN g_s7 N2 VREC sg13_hv_pmos w=13000u l=0.4u ng=650

* Gate drivers
XDMN1 ON_MN1 g_mn1 VREC GND drv_mn
XDMN2 ON_MN2 g_mn2 VREC GND drv_mn
XDMP1 ON_MP1 g_mp1 VREC GND drv_mp
XDMP2 ON_MP2 g_mp2 VREC GND drv_mp
XDMP3N ON_MP3 g_mp3n VREC GND drv_n1n
XDMP3P ON_MP3 g_mp3p VREC GND drv_n1p
XDS5N ON_S5 g_s5n VREC GND drv_n1n
XDS5P ON_S5 g_s5p VREC GND drv_n1p
XDS6 ON_S6 g_s6 VREC GND drv_n2
XDS7 ON_S7 g_s7 VREC GND drv_n2

* Schottky clamps
* 800 units: a boosted half-cycle, or a late turn-off before it, hands up to
* about 145 mA to a clamp for the 3 to 4 ns that the high side's comparator
* takes to close its switch. 400 units rose 0.75 V above VREC there, which
* put 3.78 V on a terminal; 800 units hold about 0.6 V.
XDPH ACP VREC GND schottky_nbl1 Nx=20 Ny=40
XDNH ACN VREC GND schottky_nbl1 Nx=20 Ny=40
XDPL GND ACP GND schottky_nbl1 Nx=20 Ny=40
XDNL GND ACN GND schottky_nbl1 Nx=20 Ny=40

.ends
