* Power stage: eight switches, Schottky clamps and gate drivers

* Driver stages on VREC. drv_n makes a high gate from a high ON, drv_p a low one.
* Taper of about 6; the last stage sets the gate edge (2 ns into the switch).
.subckt drv_inv in out vrec gnd wn=1u wp=2u
XMP out in vrec vrec sg13_hv_pmos w={wp} l=0.4u ng={max(1,floor(wp/10u))}
XMN out in gnd gnd sg13_hv_nmos w={wn} l=0.45u ng={max(1,floor(wn/10u))}
.ends

.subckt drv_n on gate vrec gnd wn=40u wp=100u
X1 on a vrec gnd drv_inv wn={wn/200} wp={wp/200}
X2 a b vrec gnd drv_inv wn={wn/40} wp={wp/40}
X3 b c vrec gnd drv_inv wn={wn/7} wp={wp/7}
X4 c gate vrec gnd drv_inv wn={wn} wp={wp}
.ends

.subckt drv_p on gate vrec gnd wn=40u wp=100u
X1 on a vrec gnd drv_inv wn={wn/40} wp={wp/40}
X2 a b vrec gnd drv_inv wn={wn/7} wp={wp/7}
X3 b gate vrec gnd drv_inv wn={wn} wp={wp}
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
XDMN1 ON_MN1 g_mn1 VREC GND drv_n wn=40u wp=100u
XDMN2 ON_MN2 g_mn2 VREC GND drv_n wn=40u wp=100u
XDMP1 ON_MP1 g_mp1 VREC GND drv_p wn=90u wp=225u
XDMP2 ON_MP2 g_mp2 VREC GND drv_p wn=90u wp=225u
XDMP3N ON_MP3 g_mp3n VREC GND drv_n wn=70u wp=175u
XDMP3P ON_MP3 g_mp3p VREC GND drv_p wn=60u wp=150u
XDS5N ON_S5 g_s5n VREC GND drv_n wn=70u wp=175u
XDS5P ON_S5 g_s5p VREC GND drv_p wn=60u wp=150u
XDS6 ON_S6 g_s6 VREC GND drv_p wn=150u wp=370u
XDS7 ON_S7 g_s7 VREC GND drv_p wn=150u wp=370u

* Schottky clamps
* 400 units: 0.45 V at 20 mA, the residue of a late turn-off, at every
* corner. A clamp for the full coil current would leak 111 uA at tt.
XDPH ACP VREC GND schottky_nbl1 Nx=20 Ny=20
XDNH ACN VREC GND schottky_nbl1 Nx=20 Ny=20
XDPL GND ACP GND schottky_nbl1 Nx=20 Ny=20
XDNL GND ACN GND schottky_nbl1 Nx=20 Ny=20

.ends
