* cmfb: squarer common-mode loop, Tian's two injections at the error amplifier output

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

Xbias ibias vgn vgp vbn vbnc vbpc vbi vbd vdd_b 0 jured_bias

* loop broken between the error amplifier (ea) and the correction slices (slice); the 0 V
* source keeps it closed for the operating point
Xsq in_p in_n out_p out_n vref vgn vgp vbn vbnc vbpc gln gpl ea slice vdd_sq 0 jured_sq
vtst slice ea dc 0 ac 1
itst 0 ea dc 0 ac 0
Xint out_p out_n 0 vdd_l vdd_l 0 vref vbi o_p o_n pcm pcm vdd_l 0 jured_int
Xdac 0 vdd_l vdd_l vdd_l vdd_l vdd_l vdd_l 0 0 0 0 0 0 vdd_l out_p out_n vbd vdd_l 0 jured_dac

.control
set num_threads=1
save out_p out_n vref ea slice vtst#branch

op
let vcm_err_mv = 1000*((v(out_p)+v(out_n))/2-v(vref))
let vod_op_mv = 1000*(v(out_p)-v(out_n))
set vcm_err_mv = $&vcm_err_mv
set vod_op_mv = $&vod_op_mv

* voltage injection, then current injection
ac dec 40 1e3 1e11
alter @vtst[acmag] = 0
alter @itst[acmag] = 1
ac dec 40 1e3 1e11

let tv = -ac1.v(ea)/ac1.v(slice)
let ti = -(vtst#branch+1)/vtst#branch
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
* Bode data for the datasheet's loop-gain plot, in the run's own folder
wrdata loop_gain.txt loop_db loop_deg
let dc_gain_db = loop_db[0]
* first fall through 0 dB; a loop that never reaches 0 dB has no margin to speak of, so it reads 0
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
echo "vod_op_mv = $vod_op_mv"
.endc
.end
