Jured comparator offset: trip point in cal mode by successive approximation

* supply and sources
* The search sets the differential input about 0.9 V by alter, one strobe a transient, each
* from its own operating point, so no decision carries charge from the last.
* skew_mv lowers o_p against the searched input for a known-answer run, so the trip point
* reads skew_mv higher.
.param skew_mv=0
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vsig_p sig_p_source 0 0.9
vskew sig_p_source sig_p {skew_mv*1m}
vsig_n sig_n 0 0.9
vthr_p thr_p_source 0 0.9
vthr_n thr_n_source 0 0.9

* Inputs see 10 kohm into 1 pF, close to the held integrator outputs.
xr_p sig_p o_p 0 sky130_fd_pr__res_high_po_0p35 l=9
xr_n sig_n o_n 0 sky130_fd_pr__res_high_po_0p35 l=9
xc_p o_p 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_n o_n 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
rthr_p thr_p_source thr_p 1k
rthr_n thr_n_source thr_n 1k
xc_thr_p thr_p 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_thr_n thr_n 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* strobe and cal through kit cells
* Cal holds the threshold at zero as the trim search sees it: both threshold gates take thr_n.
vclk_in clk_in 0 pwl(0 0 1n 0 1.1n {vdd})
vcal_in cal_in 0 {vdd}
xbuf_clk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbuf_cal cal_in 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xinv_cal cal_in 0 0 vdd vdd calb sky130_fd_sc_hd__inv_2

* device under test and its load
xcmp o_p o_n thr_p thr_n cal calb clk q vdd 0 jured_cmp
xq_load q 0 0 vdd vdd q_next sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save q vdd

* The strobe rises at 1 ns and q is read 4 ns later. q high reads o_p - o_n above the trip
* point. Eleven halvings from 25.6 mV cover +-51.2 mV, seven times the sigma found at tt, and
* leave the trip point within 0.025 mV of the last input tried.
let input = 0
let step = 25.6m
let trip = 0
let below = 0
let above = 0
let unsettled = 0
let decisions = 0
while decisions < 13
  if decisions eq 11
    let input = trip - 0.05m
  end
  if decisions eq 12
    let input = trip + 0.05m
  end
  let level = 0.9 + input/2
  alter vsig_p dc = $&level
  let level = 0.9 - input/2
  alter vsig_n dc = $&level
  tran 10p 5n 0 20p
  meas tran q_end find v(q) at=5n
  meas tran vdd_end find v(vdd) at=5n
  let high = q_end gt vdd_end/2
  if abs(q_end - vdd_end/2) lt vdd_end/4
    let unsettled = unsettled + 1
  end
  if decisions eq 11
    let below = high
  end
  if decisions eq 12
    let above = high
  end
  if decisions < 11
    if high
      let input = input - step
    else
      let input = input + step
    end
    let step = step/2
    let trip = input
  end
  let decisions = decisions + 1
end

* Nothing is printed unless both checks 0.05 mV either side come out on their own sides and
* every decision reached a rail within the 4 ns that the product gives it.
let valid = (below eq 0) and (above eq 1) and (unsettled eq 0)
if valid
  let offset_mv = trip*1000
  echo "cmp_offset_mv = $&offset_mv"
end
.endc
.end
