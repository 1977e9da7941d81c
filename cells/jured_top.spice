* Jured energy detector core, analog blocks and their logic drivers
.subckt jured_top in_p in_n ibias vref thr_p thr_n clk int_d rst_d strobe_d cal_d
+ c6_d c5_d c4_d c3_d c2_d c1_d c0_d t5_d t4_d t3_d t2_d t1_d t0_d half_d q out_p out_n vdd vss
* out_p and out_n, the squarer outputs, are brought out for test access only

* bias, squarer, coarse and fine trim
xbias ibias vgn vgp vbn vbnc vbpc vbi vbd vc vdd vss jured_bias
xsq in_p in_n out_p out_n vref vgn vgp vbn vbnc vbpc gln gpl vc vc vdd vss jured_sq
xcdac c6 c5 c4 c3 c2 c1 c0 cb6 cb5 cb4 cb3 cb2 cb1 cb0 gln gpl vref vbn vdd vss jured_cdac
xdac t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 h hb out_p out_n vbd vdd vss jured_dac

* integrate-and-dump, comparator
xint out_p out_n int intb rst rstb vref vbi o_p o_n pcm pcm vdd vss jured_int
xcmp o_p o_n thr_p thr_n cal calb cmp_clk q vdd vss jured_cmp

* control drivers
* Each true and complement pair comes from two inverters in series, so both edges see one
* cell delay apart and the complement never leads by more than one gate.
xinv_int1 int_d vss vss vdd vdd intb sky130_fd_sc_hd__inv_2
xinv_int2 intb vss vss vdd vdd int sky130_fd_sc_hd__inv_2
xinv_rst1 rst_d vss vss vdd vdd rstb sky130_fd_sc_hd__inv_2
xinv_rst2 rstb vss vss vdd vdd rst sky130_fd_sc_hd__inv_2
xinv_cal1 cal_d vss vss vdd vdd calb sky130_fd_sc_hd__inv_2
xinv_cal2 calb vss vss vdd vdd cal sky130_fd_sc_hd__inv_2
xinv_t5a t5_d vss vss vdd vdd tb5 sky130_fd_sc_hd__inv_1
xinv_t5b tb5 vss vss vdd vdd t5 sky130_fd_sc_hd__inv_1
xinv_t4a t4_d vss vss vdd vdd tb4 sky130_fd_sc_hd__inv_1
xinv_t4b tb4 vss vss vdd vdd t4 sky130_fd_sc_hd__inv_1
xinv_t3a t3_d vss vss vdd vdd tb3 sky130_fd_sc_hd__inv_1
xinv_t3b tb3 vss vss vdd vdd t3 sky130_fd_sc_hd__inv_1
xinv_t2a t2_d vss vss vdd vdd tb2 sky130_fd_sc_hd__inv_1
xinv_t2b tb2 vss vss vdd vdd t2 sky130_fd_sc_hd__inv_1
xinv_t1a t1_d vss vss vdd vdd tb1 sky130_fd_sc_hd__inv_1
xinv_t1b tb1 vss vss vdd vdd t1 sky130_fd_sc_hd__inv_1
xinv_t0a t0_d vss vss vdd vdd tb0 sky130_fd_sc_hd__inv_1
xinv_t0b tb0 vss vss vdd vdd t0 sky130_fd_sc_hd__inv_1
xinv_ha half_d vss vss vdd vdd hb sky130_fd_sc_hd__inv_1
xinv_hb hb vss vss vdd vdd h sky130_fd_sc_hd__inv_1
xinv_c6a c6_d vss vss vdd vdd cb6 sky130_fd_sc_hd__inv_1
xinv_c6b cb6 vss vss vdd vdd c6 sky130_fd_sc_hd__inv_1
xinv_c5a c5_d vss vss vdd vdd cb5 sky130_fd_sc_hd__inv_1
xinv_c5b cb5 vss vss vdd vdd c5 sky130_fd_sc_hd__inv_1
xinv_c4a c4_d vss vss vdd vdd cb4 sky130_fd_sc_hd__inv_1
xinv_c4b cb4 vss vss vdd vdd c4 sky130_fd_sc_hd__inv_1
xinv_c3a c3_d vss vss vdd vdd cb3 sky130_fd_sc_hd__inv_1
xinv_c3b cb3 vss vss vdd vdd c3 sky130_fd_sc_hd__inv_1
xinv_c2a c2_d vss vss vdd vdd cb2 sky130_fd_sc_hd__inv_1
xinv_c2b cb2 vss vss vdd vdd c2 sky130_fd_sc_hd__inv_1
xinv_c1a c1_d vss vss vdd vdd cb1 sky130_fd_sc_hd__inv_1
xinv_c1b cb1 vss vss vdd vdd c1 sky130_fd_sc_hd__inv_1
xinv_c0a c0_d vss vss vdd vdd cb0 sky130_fd_sc_hd__inv_1
xinv_c0b cb0 vss vss vdd vdd c0 sky130_fd_sc_hd__inv_1

* comparator strobe: high in the second half of the strobe cycle
* The NOR of the inverted strobe and the clock fires once clk falls inside the strobe cycle and
* ends on the edge that also samples q, so the comparator has 4 ns to decide.
xinv_stb strobe_d vss vss vdd vdd strobe_b sky130_fd_sc_hd__inv_1
xnor_stb strobe_b clk vss vss vdd vdd cmp_clk_i sky130_fd_sc_hd__nor2_1
xbuf_stb cmp_clk_i vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

* estimated wire loads
cw_outp out_p vss 10f
cw_outn out_n vss 10f
cw_op o_p vss 5f
cw_on o_n vss 5f
cw_int int vss 5f
cw_intb intb vss 5f
cw_rst rst vss 5f
cw_rstb rstb vss 5f
cw_clk cmp_clk vss 5f
.ends jured_top
