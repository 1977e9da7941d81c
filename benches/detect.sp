* Jured detect: trim search, then empty, 30 mVp, empty and 20 mVp frames
.include ../cells/jured_top.spice

.param thr_mv=12
* supply and references through their source impedances
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
iref vdd ibias 10u
vrefs vref_s 0 0.9
rref vref_s vref 1k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vthn thn_s 0 0.9
rthn thn_s thr_n 1k
xcthn thr_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vthp thp_s 0 {0.9 + thr_mv*1m}
rthp thp_s thr_p 1k
xcthp thr_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* 100 ohm differential source, 0.9 V common mode, amplitude is the open-circuit peak
* 30 mVp in frame 93 and 20 mVp in frame 95, each peaking 10 ns into the window;
* the pulse is an expression of time with a step guard (benches/stimulus.py)
.include ../build/stim/detect_pulses.spice
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50

* 125 MHz clock, rising at 8 ns + n*8 ns, and reset
* The clock is an event source, not an analog crossing, and q reaches the controller 1 ns after
* it settles: Icarus can't step back, so it must never see an input at an analog time point
* that ngspice may still reject.
vcnt cnt 0 0
aclk cnt d_clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[125meg 125meg] duty_cycle=0.5 init_phase=180
+ rise_delay=10p fall_delay=10p
vrstn rst_n 0 pwl(0 0 12n 0 12.1n {vdd})
vrecal recal 0 0
aadc [rst_n recal q] [d_rst_n d_recal d_q] adc_in
.model adc_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* controller in Icarus behind bridges with stated edges
* The product waits 1400 frames at its reset codes (coarse 64, fine 8, cal and the integrator's
* reset on) before it searches, and the deck starts where that wait ends: its operating point is
* solved with the reset state, which the preset below forces while the controller's outputs are
* still at zero (they take their reset values only at the first clock edge, 8 ns). The preset
* falls at 10 ns, after the controller holds the same values itself, so no output steps. The
* controller is built with a 4-frame wait (frames 0 to 3) and one vote a decision, with the
* product's settling waits between coarse decisions: the coarse search takes frames 4 to 64,
* the fine search 65 to 90, the check frame is 91, and detection starts in frame 92.
actrl [d_clk d_rst_n d_recal d_q] [d_int d_rst_c d_stb d_cal_c d_c6_c d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_t5 d_t4 d_t3_c d_t2 d_t1 d_t0 d_half d_det d_done d_rail] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/jured_ctrl_settled"] delay=10p
vpreset preset 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
apreset [preset] [d_preset] adc_in
aor_rst [d_rst_c d_preset] d_rst or_preset
aor_cal [d_cal_c d_preset] d_cal or_preset
aor_c6 [d_c6_c d_preset] d_c6 or_preset
aor_t3 [d_t3_c d_preset] d_t3 or_preset
.model or_preset d_or rise_delay=10p fall_delay=10p
adac [d_clk d_int d_rst d_stb d_cal d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_det d_done d_rail]
+ [clk int_d rst_d stb_d cal_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d
+ t5_d t4_d t3_d t2_d t1_d t0_d half_d det done rail] dac_out
.model dac_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

xdut in_p in_n ibias vref thr_p thr_n clk int_d rst_d stb_d cal_d
+ c6_d c5_d c4_d c3_d c2_d c1_d c0_d t5_d t4_d t3_d t2_d t1_d t0_d half_d q sq_p sq_n vdd 0 jured_top

* forced offset at the squarer outputs, in nA of differential current (positive raises Vod)
.param ioff_na=0
ioff sq_n sq_p dc {ioff_na*1n}

.option reltol=1e-3 klu noopiter

.control
set num_threads=1
save vdd vref thr_p thr_n in_p in_n xdut.o_p xdut.o_n sq_p sq_n det done rail
+ c6_d c5_d c4_d c3_d c2_d c1_d c0_d t5_d t4_d t3_d t2_d t1_d t0_d half_d q int_d
* A 1 ns step limit with reltol 1e-3: every figure at tt moved by less than a
* tenth of its margin against 250 ps and reltol 1e-4 (design notes, CI time).
tran 20p 5420n 0 1n
let vod = v(xdut.o_p) - v(xdut.o_n)
let code = (v(t5_d)*32 + v(t4_d)*16 + v(t3_d)*8 + v(t2_d)*4 + v(t1_d)*2 + v(t0_d))/v(vdd)
let ccode = (v(c6_d)*64 + v(c5_d)*32 + v(c4_d)*16 + v(c3_d)*8 + v(c2_d)*4 + v(c1_d)*2 + v(c0_d))/v(vdd)
* end-of-window outputs, sampled in each frame's hold cycle
meas tran vod_e1 find vod at={8n + 92*56n + 51n}
meas tran vod_p1 find vod at={8n + 93*56n + 51n}
meas tran vod_e2 find vod at={8n + 94*56n + 51n}
meas tran vod_p2 find vod at={8n + 95*56n + 51n}
* det shows the previous frame's decision
meas tran det_e1 find v(det) at={8n + 93*56n + 30n}
meas tran det_p1 find v(det) at={8n + 94*56n + 30n}
meas tran det_e2 find v(det) at={8n + 95*56n + 30n}
meas tran det_p2 find v(det) at={8n + 96*56n + 30n}
meas tran done_v find v(done) at=5416n
meas tran rail_v find v(rail) at=5416n
meas tran end_code find code at=5416n
meas tran coarse_code find ccode at=5416n
meas tran half_v find v(half_d) at=5416n
meas tran vdd_v find v(vdd) at=5416n
* squarer output common mode against vref, in the last frame
let sq_cm_err = (v(sq_p) + v(sq_n))/2 - v(vref)
meas tran sq_cm_err_v find sq_cm_err at=5416n
let thr_d = v(thr_p) - v(thr_n)
meas tran thr_v find thr_d at=5416n
let mid = vdd_v/2
let thr_mv = thr_v*1000
let hit_e1 = det_e1 gt mid
let hit_p1 = det_p1 gt mid
let hit_e2 = det_e2 gt mid
let hit_p2 = det_p2 gt mid
let ok = (hit_p1 and not hit_e1 and not hit_e2 and (done_v gt mid) and (half_v gt mid)) ? 1 : 0
let ok20 = (hit_p2 and not hit_e1 and not hit_e2 and (done_v gt mid)) ? 1 : 0
let s_mv = (vod_p1 - vod_e1)*1000
let s20_mv = (vod_p2 - vod_e2)*1000
let empty_mv = vod_e1*1000
let margin_pulse_mv = vod_p1*1000 - thr_mv
let worst_empty = (vod_e1 gt vod_e2) ? vod_e1 : vod_e2
let margin_empty_mv = thr_mv - worst_empty*1000
echo "ok = $&ok"
echo "ok20 = $&ok20"
echo "end_code = $&end_code"
echo "coarse_code = $&coarse_code"
let half_on = half_v gt mid
echo "half_on = $&half_on"
echo "cal_rail = $&rail_v"
echo "s_mv = $&s_mv"
echo "s20_mv = $&s20_mv"
echo "empty_mv = $&empty_mv"
echo "margin_pulse_mv = $&margin_pulse_mv"
echo "margin_empty_mv = $&margin_empty_mv"
let sq_vcm_err_mv = sq_cm_err_v*1000
echo "sq_vcm_err_mv = $&sq_vcm_err_mv"
.endc
.end
