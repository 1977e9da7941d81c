Jured integrator with comparator load, squared pulses at 0, 1, 2, 4 and 8 times the 30 mVp area

* supply and references
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vint_meter vdd vdd_int 0
vref_source vref_source 0 0.9
rref vref_source vref 1k
xc_ref vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* threshold 12 mV, about S/2
vthr_source thr_source 0 0.912
rthr thr_source thr_p 1k
xc_thr thr_p 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* integrator bias, a stand-in for the vbi diode of jured_bias
ibi vdd vbi 10u
xmbi vbi vbi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* squarer output model
* Each PWL source stands for one side of the squarer output behind its 20 kohm. The .control
* block loads the pulse points.
vsq_p sq_p 0 pwl(0 0.9 1u 0.9)
vsq_n sq_n 0 pwl(0 0.9 1u 0.9)
xrsq_p sq_p in_p 0 sky130_fd_pr__res_high_po_0p35 l=19.6
xrsq_n sq_n in_n 0 sky130_fd_pr__res_high_po_0p35 l=19.6

* frame controls through kit cells, 56 ns frame
vrst_in rst_in 0 pwl(0 0 0.1n {vdd} 16.1n {vdd} 16.2n 0 56n 0) r=0
vint_in int_in 0 pwl(0 0 16.1n 0 16.2n {vdd} 48.1n {vdd} 48.2n 0 56n 0) r=0
vclk_in clk_in 0 pwl(0 0 50.1n 0 50.2n {vdd} 54.1n {vdd} 54.2n 0 56n 0) r=0
vcal_in cal_in 0 0
xbuf_rst rst_in 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xinv_rst rst_in 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_2
xbuf_int int_in 0 0 vdd vdd int sky130_fd_sc_hd__buf_2
xinv_int int_in 0 0 vdd vdd intb sky130_fd_sc_hd__inv_2
xbuf_clk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbuf_cal cal_in 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xinv_cal cal_in 0 0 vdd vdd calb sky130_fd_sc_hd__inv_2

* device under test and its load
xint in_p in_n int intb rst rstb vref vbi o_p o_n pcm pcm vdd_int 0 jured_int
xcmp o_p o_n thr_p vref cal calb clk q vdd 0 jured_cmp
xq_load q 0 0 vdd vdd q_next sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save o_p o_n in_p in_n q vref vdd_int i(vint_meter)

* Pulse frames 1 to 4 carry 1, 2, 4 and 8 times the squared 30 mVp pulse, peak 10 ns into the
* window. Frames 5 and 7 rail the output in each direction and frames 6 and 8 reset from there.
let frame = 56n
let window = 16.15n
let sigma = 0.966n
let peak = 49.6m
let scale = vector(5)
let scale[0] = 0
let scale[1] = 1
let scale[2] = 2
let scale[3] = 4
let scale[4] = 8
let points = 2 + 4*71 + 2*4
let pwl_p = vector(2*points)
let pwl_n = vector(2*points)
let pwl_p[0] = 0
let pwl_p[1] = 0.9
let n = 1
let k = 1
while k < 5
  let j = -35
  while j < 36
    let t = k*frame + window + 10n + j*0.1n
    let v = scale[k]*peak*exp(-(j*0.1n/sigma)^2)
    let pwl_p[2*n] = t
    let pwl_p[2*n+1] = 0.9 + v/2
    let pwl_n[2*n+1] = 0.9 - v/2
    let n = n + 1
    let j = j + 1
  end
  let k = k + 1
end
let k = 5
while k < 9
  let v = 0.3
  if k = 7
    let v = -0.3
  end
  let pwl_p[2*n] = k*frame + window + 1n
  let pwl_p[2*n+1] = 0.9
  let pwl_p[2*n+2] = k*frame + window + 2n
  let pwl_p[2*n+3] = 0.9 + v/2
  let pwl_p[2*n+4] = k*frame + window + 30n
  let pwl_p[2*n+5] = 0.9 + v/2
  let pwl_p[2*n+6] = k*frame + window + 31n
  let pwl_p[2*n+7] = 0.9
  let pwl_n[2*n+1] = 0.9
  let pwl_n[2*n+3] = 0.9 - v/2
  let pwl_n[2*n+5] = 0.9 - v/2
  let pwl_n[2*n+7] = 0.9
  let n = n + 4
  let k = k + 2
end
let pwl_p[2*n] = 9*frame
let pwl_p[2*n+1] = 0.9
let pwl_n[2*n+1] = 0.9
let n = n + 1
let pwl_n[0] = 0
let pwl_n[1] = 0.9
let i = 0
while i < n
  let pwl_n[2*i] = pwl_p[2*i]
  let i = i + 1
end
alter @vsq_p[pwl] = pwl_p
alter @vsq_n[pwl] = pwl_n

* A 200 ps step limit: at every corner both rows' figures lie within a hundredth of their margins
* and S within 0.01% of a 50 ps limit, which an earlier integrator needed to pass its int falling
* edge (design notes, CI time).
tran 20p 504n 0 200p

* end-of-window outputs, 1.35 ns after int falls and before the strobe
let out = vector(5)
let k = 0
while k < 5
  let t_end = k*frame + 49.5n
  meas tran out_p find v(o_p) at=$&t_end
  meas tran out_n find v(o_n) at=$&t_end
  let out[k] = out_p - out_n
  let k = k + 1
end
let s = out[1] - out[0]
let worst = 0
let k = 2
while k < 5
  let err = abs((out[k] - out[0])/(scale[k]*s) - 1)*100
  if err > worst
    let worst = err
  end
  let k = k + 1
end

* differential residue 10 ns into each reset that follows a used window
let residue = 0
let k = 1
while k < 9
  let t_rst = k*frame + 10.15n
  meas tran rst_p find v(o_p) at=$&t_rst
  meas tran rst_n find v(o_n) at=$&t_rst
  if abs(rst_p - rst_n) > residue
    let residue = abs(rst_p - rst_n)
  end
  let k = k + 1
end

* Railed windows: their swing, and the single time constant that would leave the residue
* measured 10 ns into the following reset.
let rail = 10
let tau = 0
let k = 5
while k < 9
  let t_end = k*frame + 49.5n
  meas tran rail_p find v(o_p) at=$&t_end
  meas tran rail_n find v(o_n) at=$&t_end
  let t_rst = (k + 1)*frame + 10.15n
  meas tran rst_p find v(o_p) at=$&t_rst
  meas tran rst_n find v(o_n) at=$&t_rst
  let swing = abs(rail_p - rail_n)
  let left = abs(rst_p - rst_n)
  * A settled reset reads as 1 uV, so tau is then an upper bound.
  if left < 1u
    let left = 1u
  end
  if swing < rail
    let rail = swing
  end
  if 10n/ln(swing/left) > tau
    let tau = 10n/ln(swing/left)
  end
  let k = k + 2
end

* output common mode at the end of the 8x window
let t_end = 4*frame + 49.5n
meas tran cm_end find v(o_p) at=$&t_end
meas tran cm_end_n find v(o_n) at=$&t_end
meas tran vref_end find v(vref) at=$&t_end
let cm_err = (cm_end + cm_end_n)/2 - vref_end

* integrator supply power over the empty frame
meas tran i_int avg i(vint_meter) from=0 to=56n
meas tran v_int avg v(vdd_int) from=0 to=56n
let p_int = abs(i_int)*v_int

let s_mv = s*1000
let lin_err_pct = worst
let rst_residue_mv = residue*1000
let cm_err_mv = cm_err*1000
let p_int_mw = p_int*1000
let rail_mv = rail*1000
let rst_tau_ns = tau*1e9
let out_2x_mv = (out[2] - out[0])*1000
let out_4x_mv = (out[3] - out[0])*1000
let out_8x_mv = (out[4] - out[0])*1000
echo "s_mv = $&s_mv"
echo "out_2x_mv = $&out_2x_mv"
echo "out_4x_mv = $&out_4x_mv"
echo "out_8x_mv = $&out_8x_mv"
echo "lin_err_pct = $&lin_err_pct"
echo "rst_residue_mv = $&rst_residue_mv"
echo "rail_mv = $&rail_mv"
echo "rst_tau_ns = $&rst_tau_ns"
echo "cm_err_mv = $&cm_err_mv"
echo "p_int_mw = $&p_int_mw"
.endc
.end
