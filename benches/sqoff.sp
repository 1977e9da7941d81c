* sqoff: squarer output offset before trim, read as current into shorted outputs
* The outputs meet at vo through 0 V meters, so the offset cannot clip however large it is, and
* the CMFB still sets the common mode of vo. The DC differential resistance is read at Vod = 1 mV
* from the same operating point. Figures are referred to the squarer output: the open-circuit Vod
* over 2.511 mV, the static Vod that integrates to S at tt (K = 52.2 V^-1, extracted, 30 mVp, 1.71 ns of
* squared envelope in 32 ns). offset_reach is the offset over the coarse trim's reach on the side
* that must cancel it, so a sample can be trimmed when it lies within +-1.

* supplies
vsq vdd_sq 0 {vdd}
vbs vdd_b 0 {vdd}
vld vdd_l 0 {vdd}

* bias current, reference and quiet inputs
ib vdd_b ibias 10u
vref vrs 0 0.9
rref vrs vref 1k
XCref vref 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
vin vins 0 0.9
rsp vins in_p 50
rsn vins in_n 50

Xbias ibias vgn vgp vbn vbnc vbpc vbi vbd vc vdd_b 0 jured_bias
Xsq in_p in_n out_p out_n vref vgn vgp vbn vbnc vbpc gln gpl vc vc vdd_sq 0 jured_sq

* coarse trim at a set code, mid-scale unless told
* The voltage of vccode is the code, so that the control block changes it with alter: an
* alterparam needs a reset, which parses the circuit again (0.15 s each).
vccode ccode 0 64
bc6 c6 0 v = {vdd}*(floor((v(ccode)+0.5)/64) - 2*floor((v(ccode)+0.5)/128))
bc5 c5 0 v = {vdd}*(floor((v(ccode)+0.5)/32) - 2*floor((v(ccode)+0.5)/64))
bc4 c4 0 v = {vdd}*(floor((v(ccode)+0.5)/16) - 2*floor((v(ccode)+0.5)/32))
bc3 c3 0 v = {vdd}*(floor((v(ccode)+0.5)/8) - 2*floor((v(ccode)+0.5)/16))
bc2 c2 0 v = {vdd}*(floor((v(ccode)+0.5)/4) - 2*floor((v(ccode)+0.5)/8))
bc1 c1 0 v = {vdd}*(floor((v(ccode)+0.5)/2) - 2*floor((v(ccode)+0.5)/4))
bc0 c0 0 v = {vdd}*(floor((v(ccode)+0.5)/1) - 2*floor((v(ccode)+0.5)/2))
bcb6 cb6 0 v = {vdd}*(1 - (floor((v(ccode)+0.5)/64) - 2*floor((v(ccode)+0.5)/128)))
bcb5 cb5 0 v = {vdd}*(1 - (floor((v(ccode)+0.5)/32) - 2*floor((v(ccode)+0.5)/64)))
bcb4 cb4 0 v = {vdd}*(1 - (floor((v(ccode)+0.5)/16) - 2*floor((v(ccode)+0.5)/32)))
bcb3 cb3 0 v = {vdd}*(1 - (floor((v(ccode)+0.5)/8) - 2*floor((v(ccode)+0.5)/16)))
bcb2 cb2 0 v = {vdd}*(1 - (floor((v(ccode)+0.5)/4) - 2*floor((v(ccode)+0.5)/8)))
bcb1 cb1 0 v = {vdd}*(1 - (floor((v(ccode)+0.5)/2) - 2*floor((v(ccode)+0.5)/4)))
bcb0 cb0 0 v = {vdd}*(1 - (floor((v(ccode)+0.5)/1) - 2*floor((v(ccode)+0.5)/2)))
Xcdac c6 c5 c4 c3 c2 c1 c0 cb6 cb5 cb4 cb3 cb2 cb1 cb0 gln gpl vref vbn vdd_sq 0 jured_cdac

* load: integrator held in reset, fine DAC at a set code, 31 unless told
.param fcode=31
.func fbit(k) {floor(fcode/2**k) - 2*floor(fcode/2**(k+1))}
vt5 t5 0 {vdd*fbit(5)}
vt4 t4 0 {vdd*fbit(4)}
vt3 t3 0 {vdd*fbit(3)}
vt2 t2 0 {vdd*fbit(2)}
vt1 t1 0 {vdd*fbit(1)}
vt0 t0 0 {vdd*fbit(0)}
vtb5 tb5 0 {vdd*(1-fbit(5))}
vtb4 tb4 0 {vdd*(1-fbit(4))}
vtb3 tb3 0 {vdd*(1-fbit(3))}
vtb2 tb2 0 {vdd*(1-fbit(2))}
vtb1 tb1 0 {vdd*(1-fbit(1))}
vtb0 tb0 0 {vdd*(1-fbit(0))}
Xint out_p out_n 0 vdd_l vdd_l 0 vref vbi o_p o_n pcm pcm vdd_l 0 jured_int
Xdac t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 0 vdd_l out_p out_n vbd vdd_l 0 jured_dac

* output meters
vmp out_p vo dc 0
vmn out_n vo dc 0

* Newton from the kit's starting guesses fails at every operating point of this circuit and
* fell back to gmin stepping, 0.5 to 0.7 s a point. The include holds the node voltages of one
* solved sample as .nodeset lines (make sqoff_nodeset), from which Newton converges at every
* corner; ngspice lets the nodes go before it converges, so no figure depends on them.
.include sqoff_nodeset.spice

.control
set num_threads=1
save vo vref vc vmp#branch vmn#branch

* offset at zero trim, between coarse codes 63 and 64
op
let isc64 = (vmp#branch - vmn#branch)/2
set isc64 = $&isc64
let vcm_mv = 1000*(v(vo) - v(vref))
set vcm_mv = $&vcm_mv
set vc_v = $&v(vc)
alter vmp dc = 0.5m
alter vmn dc = -0.5m
op
let rdiff = 1e-3/($isc64 - (vmp#branch - vmn#branch)/2)
set rdiff = $&rdiff
alter vmp dc = 0
alter vmn dc = 0
alter vccode dc = 63
op
let isc63 = (vmp#branch - vmn#branch)/2
set isc63 = $&isc63

* coarse trim at both end codes: how far it reaches on either side
alter vccode dc = 0
op
let isc_low = (vmp#branch - vmn#branch)/2
set isc_low = $&isc_low
alter vccode dc = 127
op
let isc_high = (vmp#branch - vmn#branch)/2

let scale = 1000*$rdiff/2.511
let zero = ($isc63 + $isc64)/2
let offset_s = zero*scale
let reach_low_s = ($isc_low - zero)*scale
let reach_high_s = (isc_high - zero)*scale
let offset_reach = (offset_s gt 0) ? offset_s/abs(reach_low_s) : offset_s/reach_high_s
let isc_na = zero*1e9
let rdiff_kohm = $rdiff/1000
echo "offset_s = $&offset_s"
echo "offset_reach = $&offset_reach"
echo "reach_low_s = $&reach_low_s"
echo "reach_high_s = $&reach_high_s"
echo "isc_na = $&isc_na"
echo "rdiff_kohm = $&rdiff_kohm"
echo "vcm_mv = $vcm_mv"
echo "vc_v = $vc_v"
.endc
.end
