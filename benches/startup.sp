* Jured start-up: supply ramps from 0 to vdd in 1 us, output common mode read at 2 us
* rst_n would rise at the end of the ramp, so the controller's 1400-frame wait (78.4 us) ends at
* 79.4 us. The deck reads Vod and the common mode there, against the operating point at full
* supply with the codes that the controller holds until then.
.include ../cells/jured_top.spice

* supply ramp from a real source
vsup vsup 0 pwl(0 0 1u {vdd})
vfull full 0 {vdd}
rsup vsup vdd 0.5
iref vdd ibias pwl(0 0 1u 10u)
vrefs vref_s 0 0.9
rref vref_s vref 1k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vthn thn_s 0 0.9
rthn thn_s thr_n 1k
vthp thp_s 0 0.91
rthp thp_s thr_p 1k

* quiet input
vin_cm src 0 0.9
rsrc_p src in_p 50
rsrc_n src in_n 50

* controller in its wait: reset asserted, cal on, coarse code 64, fine code parked at 8, half off
xdut in_p in_n ibias vref thr_p thr_n 0 0 vdd 0 vdd
+ vdd 0 0 0 0 0 0 0 0 vdd 0 0 0 0 q sq_p sq_n vdd 0 jured_top

* reltol 1e-3 and KLU: 85 s instead of 199 s at tt, every figure within 0.15 mV or 0.001 S.
* vntol 1e-4 V: while the coarse DAC's reference starts (2.5 to 3.6 us) the unit-to-cascode nodes
* pass through 0 V, where the default 1 uV held Newton to 24 iterations a time point; 1e-4 V is
* what reltol already allows a node at 0.1 V. 6 s instead of 69 s at tt, every figure within
* 0.44 mV or 0.0001 S (design notes, CI time, fourth attempt).
.option reltol=1e-3 klu vntol=1e-4

.control
set num_threads=1
save vdd vref sq_p sq_n full
tran 5n 79.5u 0 50n uic
let vcm_t = (v(sq_p) + v(sq_n))/2
let vod_t = v(sq_p) - v(sq_n)
* Vod(t) for the model's start-up record, in the run's own folder
wrdata startup_vod.txt vod_t
meas tran vcm find vcm_t at=2u
meas tran vod find vod_t at=2u
meas tran vref_v find v(vref) at=2u
meas tran vcm_w find vcm_t at=79.4u
meas tran vod_w find vod_t at=79.4u
let vcm_err_mv = (vcm - vref_v)*1000
let vod_mv = vod*1000
echo "vcm_err_mv = $&vcm_err_mv"
echo "vod_mv = $&vod_mv"
let vcm_wait_err_mv = (vcm_w - vref_v)*1000
echo "vcm_wait_err_mv = $&vcm_wait_err_mv"
set vod_w = $&vod_w
meas tran vdd_full find v(full) at=1u
set vdd_full = $&vdd_full

* settled state: the same circuit at full supply
alter @vsup[pwl] = [ 0 $vdd_full 1 $vdd_full ]
alter @iref[pwl] = [ 0 10e-6 1 10e-6 ]
op
let vod_settled = v(sq_p) - v(sq_n)
let vod_wait_err_s = ($vod_w - vod_settled)*1000/2.511
let vod_settled_s = vod_settled*1000/2.511
echo "vod_wait_err_s = $&vod_wait_err_s"
echo "vod_settled_s = $&vod_settled_s"
.endc
.end
