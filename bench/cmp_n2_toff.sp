* cmp_n2_toff: turn-on and turn-off delay of the comparator alone at 1 V/ns on ACP
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.option method=gear reltol=1e-4
.param vn2=2.0
.param vlo=1.0

* VDDA on the corner's VREC, N2 at its 3X level
VSUP vsup 0 {vrec}
VN2 n2 0 {vn2}

* bias, 2 uA out of VDDA through a PMOS mirror
IBREF bref 0 2u
XMB1 bref bref vsup vsup sg13_hv_pmos w=2u l=2u
XMB2 ib bref vsup vsup sg13_hv_pmos w=2u l=2u

VEN en 0 PWL(0 0 0.2u 0 0.201u {vrec})
VSEL sel 0 {vrec}

* one pulse on ACP from N1 with 1 V/ns edges, ACN held at N1, each through
* 20 Ohm and 10 pF
VACP srcp 0 PWL(0 {vlo} 0.5u {vlo} {0.5u+1.3n} {vn2+0.3} 0.57u {vn2+0.3} {0.57u+1.3n} {vlo})
RACP srcp acp 20
CACP acp 0 10p
VACN srcn 0 {vlo}
RACN srcn acn 20
CACN acn 0 10p

X1 vsup 0 n2 acp acn sel ib en out cmp_n2
CL out 0 20f

.tran 0.1n 0.65u

.control
run
let vn = v(n2)[0]
let vmid = v(vsup)[0]/2

* Every measure is reset first, because a failed one keeps its old value.
let tx_on = 0
let to_on = 0
let tx_off = 0
let to_off = 0
meas tran tx_on when v(acp)=vn rise=1 from=0.45u to=0.6u
meas tran to_on when v(out)=vmid rise=1 from=0.45u to=0.6u
meas tran tx_off when v(acp)=vn fall=1 from=0.45u to=0.6u
meas tran to_off when v(out)=vmid fall=1 from=0.45u to=0.6u
let found = (tx_on gt 0) * (to_on gt 0) * (tx_off gt 0) * (to_off gt 0)
if found eq 0
  echo "cmp_n2_toff: an edge was not found"
  quit 1
end
let t_on_ns = (to_on - tx_on)*1e9
let t_off_ns = (to_off - tx_off)*1e9
print t_on_ns t_off_ns
quit
.endc
.end
