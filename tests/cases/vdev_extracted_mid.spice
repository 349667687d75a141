* mon_mid as an extractor writes it: flat, with wiring capacitors. The
* capacitor from a to q_far joins nets that no device joins, so it must not
* make a pair. With p = 3.2 and m = -0.6 the worst pair is a to b, 3.8 V.
.subckt mon_mid a b
R1 a a_hi 1k
R2 a_hi b 3k
R3 a b 10k
XM1 b a_hi b b sg13_hv_nmos w=1u l=0.45u
C0 a q_far 1f
C1 a_hi b 2f
.ends
