Jured threshold DAC: code sweep, drift, comparator kickback and external-threshold mode

* supply and references through their source impedances
vsup sup 0 {vdd}
rsup sup vdd 0.5
vmdd vdd vdd_dac 0
vrefs vref_s 0 0.9
rref vref_s vref 1k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

* vbd diode as in jured_bias
* The bias block itself needs gmin stepping at every point of the code sweep, which more than
* doubles the run time. Its vbd current only sets the servo's tail, which the threshold does not
* follow: with the bias block in its place every figure at tt, ss and ff moved by less than 0.1 mV.
ibd vdd vbd 1u
xmbd vbd vbd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* code inputs and drivers
* One source carries the code (bit 6 selects the high range), so that a .dc sweep steps through
* every code from the last one's solution.
vcode code 0 0
ven en_in 0 {vdd}
bk5 k5_in 0 V = {vdd} * (floor(v(code)/32 + 1e-3) - 2*floor(v(code)/64 + 1e-3))
bk4 k4_in 0 V = {vdd} * (floor(v(code)/16 + 1e-3) - 2*floor(v(code)/32 + 1e-3))
bk3 k3_in 0 V = {vdd} * (floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3))
bk2 k2_in 0 V = {vdd} * (floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3))
bk1 k1_in 0 V = {vdd} * (floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3))
bk0 k0_in 0 V = {vdd} * (floor(v(code) + 1e-3) - 2*floor(v(code)/2 + 1e-3))
bhi hi_in 0 V = {vdd} * floor(v(code)/64 + 1e-3)
xi_en en_in 0 0 vdd vdd enb sky130_fd_sc_hd__inv_2
xj_en enb 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
xi_hi hi_in 0 0 vdd vdd hib sky130_fd_sc_hd__inv_2
xj_hi hib 0 0 vdd vdd hi sky130_fd_sc_hd__inv_2
xi5 k5_in 0 0 vdd vdd kb5 sky130_fd_sc_hd__inv_2
xi4 k4_in 0 0 vdd vdd kb4 sky130_fd_sc_hd__inv_2
xi3 k3_in 0 0 vdd vdd kb3 sky130_fd_sc_hd__inv_2
xi2 k2_in 0 0 vdd vdd kb2 sky130_fd_sc_hd__inv_2
xi1 k1_in 0 0 vdd vdd kb1 sky130_fd_sc_hd__inv_2
xi0 k0_in 0 0 vdd vdd kb0 sky130_fd_sc_hd__inv_2
xj5 kb5 0 0 vdd vdd k5 sky130_fd_sc_hd__inv_2
xj4 kb4 0 0 vdd vdd k4 sky130_fd_sc_hd__inv_2
xj3 kb3 0 0 vdd vdd k3 sky130_fd_sc_hd__inv_2
xj2 kb2 0 0 vdd vdd k2 sky130_fd_sc_hd__inv_2
xj1 kb1 0 0 vdd vdd k1 sky130_fd_sc_hd__inv_2
xj0 kb0 0 0 vdd vdd k0 sky130_fd_sc_hd__inv_2

xdut k5 k4 k3 k2 k1 k0 kb5 kb4 kb3 kb2 kb1 kb0 hi hib en enb thr_p thr_n vref vbd vdd_dac 0 jured_tdac

* external threshold, 12 mV through 1 kohm as in the detect bench
* The resistors start open and are closed by alter for the disabled case only.
vthp thp_s 0 0.912
rthp thp_s thr_p 1e12
vthn thn_s 0 0.9
rthn thn_s thr_n 1e12

* comparator load, strobed once a frame as in the comparator bench
* The held integrator outputs are 10 kohm into 1 pF and alternate 2 mV above and below code 20's
* nominal 15 mV, so q toggles on every strobe.
vsig_p sig_p 0 pwl(0 0.9085 56.1n 0.9085 56.2n 0.9065 112.1n 0.9065 112.2n 0.9085)
vsig_n sig_n 0 pwl(0 0.8915 56.1n 0.8915 56.2n 0.8935 112.1n 0.8935 112.2n 0.8915)
xr_p sig_p o_p 0 sky130_fd_pr__res_high_po_0p35 l=9
xr_n sig_n o_n 0 sky130_fd_pr__res_high_po_0p35 l=9
xc_p o_p 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_n o_n 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vclk_in clk_in 0 pulse(0 {vdd} 50.1n 0.1n 0.1n 3.9n 56n)
vcal_in cal_in 0 0
xbuf_clk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbuf_cal cal_in 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xinv_cal cal_in 0 0 vdd vdd calb sky130_fd_sc_hd__inv_2
xcmp o_p o_n thr_p thr_n cal calb clk q vdd 0 jured_cmp
xq_load q 0 0 vdd vdd q_next sky130_fd_sc_hd__inv_2

.csparam vddc={vdd}


.control
set num_threads=1
save thr_p thr_n xcmp.thr_high xcmp.thr_low vref clk q vdd vdd_dac i(vmdd)

* code sweep
dc vcode 0 127 1
let thr = 1000*(v(xcmp.thr_high) - v(xcmp.thr_low))
let idd = 1e6*i(vmdd)
let low = thr[0,63]
let high = thr[64,127]
let steps_low = low[1,63] - low[0,62]
let steps_high = high[1,63] - high[0,62]
let lsb_mv = (low[63] - low[0])/63
let step_max_mv = vecmax(steps_low)
let step_min_low = vecmin(steps_low)
let step_min_high = vecmin(steps_high)
let step_min_mv = (step_min_low lt step_min_high) ? step_min_low : step_min_high
let monotonic = step_min_mv gt 0
let full_scale_mv = high[63]
let zero_low_mv = low[0]
let zero_high_mv = high[0]
let range_ratio = (high[63] - high[0])/(low[63] - low[0])
let thr20_mv = thr[20]
let i_code20_ua = idd[20]
let i_full_ua = idd[127]
let p_full_uw = i_full_ua*vddc
echo "lsb_mv = $&lsb_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "monotonic = $&monotonic"
echo "full_scale_mv = $&full_scale_mv"
echo "zero_low_mv = $&zero_low_mv"
echo "zero_high_mv = $&zero_high_mv"
echo "range_ratio = $&range_ratio"
echo "thr20_mv = $&thr20_mv"
echo "i_code20_ua = $&i_code20_ua"
echo "i_full_ua = $&i_full_ua"
echo "p_full_uw = $&p_full_uw"

* kickback, code 20, three strobes
alter vcode dc=20
tran 20p 170n 0 100p
let dthr = 1000*(v(xcmp.thr_high) - v(xcmp.thr_low))
meas tran thr_static find dthr at=50n
let err = abs(dthr - thr_static)
let late = (time gt 106.1n) and (time lt 162.1n)
let over = err gt dc1.lsb_mv/4
let last_over = vecmax(time*over*late)
let settle_ns = 1e9*(last_over - 106.1n)
if last_over lt 106.1n
  let settle_ns = 0
end
meas tran err_next max err from=162n to=162.1n
meas tran kick_peak max err from=106.1n to=162n
echo "settle_ns = $&settle_ns"
let err_strobe_mv = err_next
echo "err_strobe_mv = $&err_strobe_mv"
let kick_mv = kick_peak
echo "kick_mv = $&kick_mv"

* decisions: high, low, high
meas tran q_first find v(q) at=55n
meas tran q_second find v(q) at=111n
meas tran q_third find v(q) at=167n
let half = v(vdd)[0]/2
let decide = ((q_first gt half) and (q_second lt half) and (q_third gt half)) ? 1 : 0
echo "decide = $&decide"

* disabled: the bench threshold takes over and the DAC draws nothing
alter ven dc=0
alter rthp = 1k
alter rthn = 1k
op
let ext_err_uv = 1e6*(v(xcmp.thr_high) - v(xcmp.thr_low) - 0.012)
let i_off_na = 1e9*i(vmdd)
echo "ext_err_uv = $&ext_err_uv"
echo "i_off_na = $&i_off_na"

* drift at code 20 from -40 to 85 C
alter ven dc=$&vddc
alter rthp = 1e12
alter rthn = 1e12
option temp=-40
op
let thr_cold = 1000*(v(xcmp.thr_high) - v(xcmp.thr_low))
option temp=85
op
let thr_hot = 1000*(v(xcmp.thr_high) - v(xcmp.thr_low))
let drift_mv = thr_hot - op2.thr_cold
let drift_lsb = drift_mv/dc1.lsb_mv
echo "drift_mv = $&drift_mv"
echo "drift_lsb = $&drift_lsb"
.endc
.end
