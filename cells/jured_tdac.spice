* jured_tdac: threshold DAC, 6 bits in two ranges, into the comparator's threshold pair
.subckt jured_tdac k5 k4 k3 k2 k1 k0 kb5 kb4 kb3 kb2 kb1 kb0 hi hib en enb thr_p thr_n vref vbd vdd vss

* reference current vref/4 over Rx
* Rx and the output legs are built from one 30 kohm res_high_po segment, so the threshold is
* vref times a ratio of segment counts and of unit counts. It follows neither the resistor's
* corner nor its temperature coefficient, and the contact resistance is the same share of every
* segment. Over corners the full scale stays near 190 mV and does not track S.
XRd1 vref xd1 vss sky130_fd_pr__res_high_po_0p35 l=400 $ 0.45 Mohm each, 0.5 uA from vref
XRd2 xd1 xd2 vss sky130_fd_pr__res_high_po_0p35 l=400
XRd3 xd2 xr vss sky130_fd_pr__res_high_po_0p35 l=400
XRd4 xr xd4 vss sky130_fd_pr__res_high_po_0p35 l=400
XSd xd4 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 kohm, 0.2% of the lower resistor

* servo amplifier
* PMOS inputs, since xr and x sit at 0.225 V. The follower XMf keeps the unit gates on gp outside
* the loop, which is then a single pole on XCg (1.8 MHz and 84 degrees at tt, 2.1 MHz at ss).
XMbr nb vbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA, a copy of the vbd diode
XSb pb en nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSpb pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMot ot pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, 1 uA
XMo1 od xr ot vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, so the tail keeps 0.2 V at ss
XMo2 g x ot vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMo3 od od vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo4 g od vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCg g vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
XSg g enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf gp g x vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ deep weak inversion, so its drain keeps 0.2 V at ss
XRx1 x xx1 vss sky130_fd_pr__res_high_po_0p35 l=26 $ ten segments, 0.3 Mohm, 0.75 uA
XRx2 xx1 xx2 vss sky130_fd_pr__res_high_po_0p35 l=26
XRx3 xx2 xx3 vss sky130_fd_pr__res_high_po_0p35 l=26
XRx4 xx3 xx4 vss sky130_fd_pr__res_high_po_0p35 l=26
XRx5 xx4 xx5 vss sky130_fd_pr__res_high_po_0p35 l=26
XRx6 xx5 xx6 vss sky130_fd_pr__res_high_po_0p35 l=26
XRx7 xx6 xx7 vss sky130_fd_pr__res_high_po_0p35 l=26
XRx8 xx7 xx8 vss sky130_fd_pr__res_high_po_0p35 l=26
XRx9 xx8 xx9 vss sky130_fd_pr__res_high_po_0p35 l=26
XRx10 xx9 vss vss sky130_fd_pr__res_high_po_0p35 l=26

* unit current references
* Every unit is w=2 l=8 PMOS or w=1 l=8 NMOS at 50 nA. The PMOS units are in weak inversion, so
* gp stays 0.2 V above x at ss, 1.62 V, -40 C.
XMx gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=15 mult=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 15 units
XSgp gp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpc gn gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 units into the NMOS reference
XMnd gn gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSgn gn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* weighted units
* A set bit sources its PMOS units into tp2 and sinks its NMOS units from tn2, and a clear bit
* steers both into vref. Either way vref carries only the mismatch of the two, and the supply
* current does not depend on the code. Each unit pair makes 0.75 mV of threshold in the low range.
XMP5 sp5 gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP5 tp2 kb5 sp5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP5 vref k5 sp5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN5 sn5 gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN5 tn2 k5 sn5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN5 vref kb5 sn5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4 sp4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP4 tp2 kb4 sp4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP4 vref k4 sp4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN4 sn4 gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN4 tn2 k4 sn4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN4 vref kb4 sn4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 sp3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP3 tp2 kb3 sp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP3 vref k3 sp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 sn3 gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN3 tn2 k3 sn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN3 vref kb3 sn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 sp2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP2 tp2 kb2 sp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP2 vref k2 sp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 sn2 gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2 tn2 k2 sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN2 vref kb2 sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 sp1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP1 tp2 kb1 sp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP1 vref k1 sp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 sn1 gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN1 tn2 k1 sn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN1 vref kb1 sn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP0 sp0 gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP0 tp2 kb0 sp0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP0 vref k0 sp0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN0 sn0 gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN0 tn2 k0 sn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN0 vref kb0 sn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output legs
* Each leg is Ru = 7.5 kohm from vref to tp1 and 3 Ru on to tp2, four segments in parallel per
* Ru. The current enters at tp2, so tp1 gives the low range and tp2 four times it.
XRpa1 vref tp1 vss sky130_fd_pr__res_high_po_0p35 l=26
XRpa2 vref tp1 vss sky130_fd_pr__res_high_po_0p35 l=26
XRpa3 vref tp1 vss sky130_fd_pr__res_high_po_0p35 l=26
XRpa4 vref tp1 vss sky130_fd_pr__res_high_po_0p35 l=26
XRpb1 tp1 tpm1 vss sky130_fd_pr__res_high_po_0p35 l=26
XRpb2 tp1 tpm1 vss sky130_fd_pr__res_high_po_0p35 l=26
XRpb3 tp1 tpm1 vss sky130_fd_pr__res_high_po_0p35 l=26
XRpb4 tp1 tpm1 vss sky130_fd_pr__res_high_po_0p35 l=26
XRpc1 tpm1 tpm2 vss sky130_fd_pr__res_high_po_0p35 l=26
XRpc2 tpm1 tpm2 vss sky130_fd_pr__res_high_po_0p35 l=26
XRpc3 tpm1 tpm2 vss sky130_fd_pr__res_high_po_0p35 l=26
XRpc4 tpm1 tpm2 vss sky130_fd_pr__res_high_po_0p35 l=26
XRpd1 tpm2 tp2 vss sky130_fd_pr__res_high_po_0p35 l=26
XRpd2 tpm2 tp2 vss sky130_fd_pr__res_high_po_0p35 l=26
XRpd3 tpm2 tp2 vss sky130_fd_pr__res_high_po_0p35 l=26
XRpd4 tpm2 tp2 vss sky130_fd_pr__res_high_po_0p35 l=26
XRna1 vref tn1 vss sky130_fd_pr__res_high_po_0p35 l=26
XRna2 vref tn1 vss sky130_fd_pr__res_high_po_0p35 l=26
XRna3 vref tn1 vss sky130_fd_pr__res_high_po_0p35 l=26
XRna4 vref tn1 vss sky130_fd_pr__res_high_po_0p35 l=26
XRnb1 tn1 tnm1 vss sky130_fd_pr__res_high_po_0p35 l=26
XRnb2 tn1 tnm1 vss sky130_fd_pr__res_high_po_0p35 l=26
XRnb3 tn1 tnm1 vss sky130_fd_pr__res_high_po_0p35 l=26
XRnb4 tn1 tnm1 vss sky130_fd_pr__res_high_po_0p35 l=26
XRnc1 tnm1 tnm2 vss sky130_fd_pr__res_high_po_0p35 l=26
XRnc2 tnm1 tnm2 vss sky130_fd_pr__res_high_po_0p35 l=26
XRnc3 tnm1 tnm2 vss sky130_fd_pr__res_high_po_0p35 l=26
XRnc4 tnm1 tnm2 vss sky130_fd_pr__res_high_po_0p35 l=26
XRnd1 tnm2 tn2 vss sky130_fd_pr__res_high_po_0p35 l=26
XRnd2 tnm2 tn2 vss sky130_fd_pr__res_high_po_0p35 l=26
XRnd3 tnm2 tn2 vss sky130_fd_pr__res_high_po_0p35 l=26
XRnd4 tnm2 tn2 vss sky130_fd_pr__res_high_po_0p35 l=26

* range and enable switches
* The bulks follow the tap side, as in the comparator's own threshold switches, so both halves
* conduct at 0.9 V at ss, 1.62 V, -40 C. They carry no DC current.
* With en low every current source is off (divider, servo tail, gp, g and gn) and both outputs
* float, so a threshold from outside the IP can drive them.
XLpN tp1 hib mp tp1 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLpP tp1 hi mp tp1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHpN tp2 hi mp tp2 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHpP tp2 hib mp tp2 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEpN mp en thr_p mp sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEpP mp enb thr_p mp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLnN tn1 hib mn tn1 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLnP tn1 hi mn tn1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHnN tn2 hi mn tn2 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHnP tn2 hib mn tn2 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEnN mn en thr_n mn sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEnP mn enb thr_n mn sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
Cw1 gp vss 10f $ gate line along 86 units
Cw2 gn vss 10f
Cw3 x vss 3f
Cw4 g vss 2f
Cw5 tp2 vss 3f $ six switched bits
Cw6 tn2 vss 3f
Cw7 thr_p vss 5f $ route to the comparator
Cw8 thr_n vss 5f
.ends jured_tdac
