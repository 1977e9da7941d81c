* intcm: integrator common-mode loop, Tian's two injections between the sense mirror and the load gates

* supply and references
vsupply vdd 0 {vdd}
vref_source vref_source 0 0.9
rref vref_source vref 1k
xc_ref vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
vthr thr_p 0 0.912

* integrator bias, a stand-in for the vbi diode of jured_bias
ibi vdd vbi 10u
xmbi vbi vbi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* quiet squarer outputs behind their 20 kohm
vsq sq 0 0.9
xrsq_p sq in_p 0 sky130_fd_pr__res_high_po_0p35 l=19.6
xrsq_n sq in_n 0 sky130_fd_pr__res_high_po_0p35 l=19.6

* integrating: int high, reset off, comparator in its precharge phase
vint int 0 {vdd}
vintb intb 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
vcal cal 0 0
vcalb calb 0 {vdd}
vclk clk 0 0

* loop broken between the sense mirror's diode (pcm) and the load gates (pcmg); the 0 V source
* keeps it closed for the operating point
xint in_p in_n int intb rst rstb vref vbi o_p o_n pcm pcmg vdd 0 jured_int
vtst pcmg pcm dc 0 ac 1
itst 0 pcm dc 0 ac 0
xcmp o_p o_n thr_p vref cal calb clk q vdd 0 jured_cmp
xq_load q 0 0 vdd vdd q_next sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save o_p o_n vref vdd pcm pcmg vtst#branch

op
let vcm_err_mv = 1000*((v(o_p)+v(o_n))/2-v(vref))
set vcm_err_mv = $&vcm_err_mv
let supply = v(vdd)
set supply = $&supply

* voltage injection, then current injection
ac dec 40 1e3 1e11
alter @vtst[acmag] = 0
alter @itst[acmag] = 1
ac dec 40 1e3 1e11

let tv = -ac1.v(pcm)/ac1.v(pcmg)
let ti = -(vtst#branch+1)/vtst#branch
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
* Bode data for the datasheet's loop-gain plot, in the run's own folder
wrdata loop_gain.txt loop_db loop_deg
let dc_gain_db = loop_db[0]
* first fall through 0 dB; a loop that never reaches 0 dB reads 0
let pm_deg = 0
let ugf_mhz = 0
let k = 1
let npts = length(loop_db)
while k < npts
  if (loop_db[k-1] ge 0) and (loop_db[k] lt 0)
    let share = loop_db[k-1]/(loop_db[k-1] - loop_db[k])
    let pm_deg = 180 + loop_deg[k-1] + share*(loop_deg[k] - loop_deg[k-1])
    let ugf_mhz = (real(frequency[k-1]) + share*(real(frequency[k]) - real(frequency[k-1])))/1e6
    let k = npts
  end
  let k = k + 1
end

echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_dc_db = $&dc_gain_db"
echo "vcm_err_mv = $vcm_err_mv"

* While int is low the switches cut the loads off the outputs, so the loop is open in hold and in
* reset. The reset state, with the gates holding the outputs at vref, is run to show it.
alter @vint[dc] = 0
alter @vintb[dc] = $supply
alter @vrst[dc] = $supply
alter @vrstb[dc] = 0
alter @vtst[acmag] = 1
alter @itst[acmag] = 0
op
ac dec 40 1e3 1e11
alter @vtst[acmag] = 0
alter @itst[acmag] = 1
ac dec 40 1e3 1e11
let tv_rst = -ac3.v(pcm)/ac3.v(pcmg)
let ti_rst = -(vtst#branch+1)/vtst#branch
let loop_rst_db = db((tv_rst*ti_rst-1)/(tv_rst+ti_rst+2))
let rst_loop_peak_db = vecmax(loop_rst_db)

echo "rst_loop_peak_db = $&rst_loop_peak_db"
.endc
.end
