* cdac: coarse trim voltage across the copy-load gate networks, and its drift over temperature
* Each output drives a copy of the squarer's gate network (two 20 kohm res_high_po in parallel)
* returned to the voltage that the bias gives it. The deck reads the half-scale voltage at the
* corner's own temperature and again at -40 C and 85 C.

vsup vdd 0 {vdd}
ib vdd ibias 10u
vref vrs 0 0.9
rref vrs vref 1k
XCref vref 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
* No squarer here, so the centring loop has no slice gate to read: its copy slice sits on vdd,
* which holds vk low and XMst off, and the bias runs as it does at a supply ramp (the NMOS
* replica 2.3% over its centred current). With the copy off instead, XMst took the whole replica
* current and vgn collapsed.
Xbias ibias vgn vgp vbn vbnc vbpc vbi vbd vdd vdd 0 jured_bias

* coarse code, all ones or all zeros
.param ccode=127
.func cbit(k) {floor(ccode/2**k) - 2*floor(ccode/2**(k+1))}
vc6 c6 0 {vdd*cbit(6)}
vc5 c5 0 {vdd*cbit(5)}
vc4 c4 0 {vdd*cbit(4)}
vc3 c3 0 {vdd*cbit(3)}
vc2 c2 0 {vdd*cbit(2)}
vc1 c1 0 {vdd*cbit(1)}
vc0 c0 0 {vdd*cbit(0)}
vcb6 cb6 0 {vdd*(1-cbit(6))}
vcb5 cb5 0 {vdd*(1-cbit(5))}
vcb4 cb4 0 {vdd*(1-cbit(4))}
vcb3 cb3 0 {vdd*(1-cbit(3))}
vcb2 cb2 0 {vdd*(1-cbit(2))}
vcb1 cb1 0 {vdd*(1-cbit(1))}
vcb0 cb0 0 {vdd*(1-cbit(0))}
Xcdac c6 c5 c4 c3 c2 c1 c0 cb6 cb5 cb4 cb3 cb2 cb1 cb0 gln gpl vref vbn vdd 0 jured_cdac

* gate networks as in the squarer
XRn1 vgn gln 0 sky130_fd_pr__res_high_po_0p35 l=20.5
XRn2 vgn gln 0 sky130_fd_pr__res_high_po_0p35 l=20.5
XRp1 vgp gpl 0 sky130_fd_pr__res_high_po_0p35 l=20.5
XRp2 vgp gpl 0 sky130_fd_pr__res_high_po_0p35 l=20.5

.control
set num_threads=1
save gln gpl vgn vgp vdd
op
let dn = v(gln) - v(vgn)
let dp = v(gpl) - v(vgp)
let hs_mv = 1000*(dp - dn)/2
let hs0 = hs_mv
option temp=-40
op
let hs_cold = 1000*((v(gpl) - v(vgp)) - (v(gln) - v(vgn)))/2
option temp=85
op
let hs_hot = 1000*((v(gpl) - v(vgp)) - (v(gln) - v(vgn)))/2
let tc_ppm = 1e6*(op3.hs_hot - op2.hs_cold)/(op1.hs0*125)
let i_na = 1e6*op1.hs0/10000
echo "hs_mv = $&op1.hs0"
echo "hs_cold_mv = $&op2.hs_cold"
echo "hs_hot_mv = $&op3.hs_hot"
echo "tc_ppm_k = $&tc_ppm"
.endc
.end
