* cmp_ad_toff: turn-on and turn-off delay of the comparator alone at 1 V/ns
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.option method=gear reltol=1e-4

* VDDA and the level both on the corner's VREC
VSUP vsup 0 {vrec}

* bias, 2 uA out of VDDA through a PMOS mirror
IBREF bref 0 2u
XMB1 bref bref vsup vsup sg13_hv_pmos w=2u l=2u
XMB2 ib bref vsup vsup sg13_hv_pmos w=2u l=2u

VEN en 0 PWL(0 0 0.2u 0 0.201u {vrec})

* one pulse with 1 V/ns edges, through the terminal's 20 Ohm and 10 pF
VIN src 0 PWL(0 0 0.5u 0 {0.5u+3.3n} {vrec+0.3} 0.57u {vrec+0.3} {0.57u+3.3n} 0)
RIN src in 20
CIN in 0 10p

X1 vsup 0 vsup in ib en out cmp_ad
CL out 0 20f

.tran 0.1n 0.65u

.control
run
let vr = v(vsup)[0]
let vmid = vr/2

* Every measure is reset first, because a failed one keeps its old value.
let tx_on = 0
let to_on = 0
let tx_off = 0
let to_off = 0
meas tran tx_on when v(in)=vr rise=1 from=0.45u to=0.6u
meas tran to_on when v(out)=vmid rise=1 from=0.45u to=0.6u
meas tran tx_off when v(in)=vr fall=1 from=0.45u to=0.6u
meas tran to_off when v(out)=vmid fall=1 from=0.45u to=0.6u
let found = (tx_on gt 0) * (to_on gt 0) * (tx_off gt 0) * (to_off gt 0)
if found eq 0
  echo "cmp_ad_toff: an edge was not found"
  quit 1
end
let t_on_ns = (to_on - tx_on)*1e9
let t_off_ns = (to_off - tx_off)*1e9
print t_on_ns t_off_ns
quit
.endc
.end
