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
* 30 mVp in frame 109 and 20 mVp in frame 111, each peaking 10 ns into the window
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
* The deck starts from an operating point, so the controller is built with a 20-frame wait
* (frames 0 to 19) and one vote a decision, with the product's settling waits between coarse
* decisions. The operating point holds the codes at zero, since the controller's outputs take
* their reset values only at the first clock edge, and the step to coarse 64 and fine 8 then
* settles through the gate networks (135 ns, and a tail of 0.2% after 1 us). With a 4-frame
* wait the first coarse decision saw Vod still 0.2 V low, kept the MSB whatever the part's
* offset, and two of three mismatch samples whose code lies below 64 ended on the fine rail.
* After 20 frames the error is under 2 mV, within the fine code's 8 codes below its park.
* The coarse search takes frames 20 to 80, the fine search 81 to 106, the check frame is 107,
* and detection starts in frame 108.
actrl [d_clk d_rst_n d_recal d_q] [d_int d_rst d_stb d_cal d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_det d_done d_rail] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/jured_ctrl_detect"] delay=10p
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
save vdd thr_p thr_n in_p in_n xdut.o_p xdut.o_n sq_p sq_n det done rail
+ c6_d c5_d c4_d c3_d c2_d c1_d c0_d t5_d t4_d t3_d t2_d t1_d t0_d half_d q int_d
* A 1 ns step limit with reltol 1e-3: every figure at tt moved by less than a
* tenth of its margin against 250 ps and reltol 1e-4 (design notes, CI time).
tran 20p 6316n 0 1n
let vod = v(xdut.o_p) - v(xdut.o_n)
let code = (v(t5_d)*32 + v(t4_d)*16 + v(t3_d)*8 + v(t2_d)*4 + v(t1_d)*2 + v(t0_d))/v(vdd)
let ccode = (v(c6_d)*64 + v(c5_d)*32 + v(c4_d)*16 + v(c3_d)*8 + v(c2_d)*4 + v(c1_d)*2 + v(c0_d))/v(vdd)
* end-of-window outputs, sampled in each frame's hold cycle
meas tran vod_e1 find vod at={8n + 108*56n + 51n}
meas tran vod_p1 find vod at={8n + 109*56n + 51n}
meas tran vod_e2 find vod at={8n + 110*56n + 51n}
meas tran vod_p2 find vod at={8n + 111*56n + 51n}
* det shows the previous frame's decision
meas tran det_e1 find v(det) at={8n + 109*56n + 30n}
meas tran det_p1 find v(det) at={8n + 110*56n + 30n}
meas tran det_e2 find v(det) at={8n + 111*56n + 30n}
meas tran det_p2 find v(det) at={8n + 112*56n + 30n}
meas tran done_v find v(done) at=6312n
meas tran rail_v find v(rail) at=6312n
meas tran end_code find code at=6312n
meas tran coarse_code find ccode at=6312n
meas tran half_v find v(half_d) at=6312n
meas tran vdd_v find v(vdd) at=6312n
let thr_d = v(thr_p) - v(thr_n)
meas tran thr_v find thr_d at=6312n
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
.endc
.end
