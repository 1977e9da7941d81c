* cmfb: squarer common-mode loop, Tian's two injections between the error amplifier and the slices
* The analog core of jured_top at its mid-scale codes (coarse 64, fine 31, half off, integrator in
* reset), with the loop broken at the error amplifier's output. Its instances come in the detect
* deck's order (three reference capacitors, then bias, squarer, coarse and fine trim, integrator),
* so a mismatch sample here draws the same values into the same devices as the same sample of the
* detect deck, whose operating point solves this same state.

* supply and references through their source impedances, as in the detect deck
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
iref vdd ibias 10u
vrefs vref_s 0 0.9
rref vref_s vref 1k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vthn thn_s 0 0.9
rthn thn_s thr_n 1k
xcthn thr_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vthp thp_s 0 0.912
rthp thp_s thr_p 1k
xcthp thr_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* quiet input through the 100 ohm differential source
vin src 0 0.9
rsrc_p src in_p 50
rsrc_n src in_n 50

* logic levels: coarse 64, fine 31, half off, integrator reset
vhi hi 0 {vdd}

* jured_top's analog blocks in its own order, the loop broken between ea and slice; the 0 V
* source keeps it closed for the operating point
xbias ibias vgn vgp vbn vbnc vbpc vbi vbd slice vdd 0 jured_bias
xsq in_p in_n out_p out_n vref vgn vgp vbn vbnc vbpc gln gpl ea slice vdd 0 jured_sq
xcdac hi 0 0 0 0 0 0 0 hi hi hi hi hi hi gln gpl vref vbn vdd 0 jured_cdac
xdac 0 hi hi hi hi hi hi 0 0 0 0 0 0 hi out_p out_n vbd vdd 0 jured_dac
xint out_p out_n 0 hi hi 0 vref vbi o_p o_n pcm pcm vdd 0 jured_int
* The comparator, last of jured_top's blocks, is left out: it loads only the integrator, and the
* loop reads the same without it (86.40 degrees at tt either way) in about half the time.
vtst slice ea dc 0 ac 1
itst 0 ea dc 0 ac 0

* jured_top's estimated wire loads on the squarer outputs
cw_outp out_p 0 10f
cw_outn out_n 0 10f

.control
set num_threads=1
save out_p out_n vref ea slice vtst#branch

op
let vcm_err_mv = 1000*((v(out_p)+v(out_n))/2-v(vref))
let vod_op_mv = 1000*(v(out_p)-v(out_n))
let vc_v = v(ea)
set vcm_err_mv = $&vcm_err_mv
set vod_op_mv = $&vod_op_mv
set vc_v = $&vc_v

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
* Phase margin: the least over every fall through 0 dB, read at the crossing that sets it; a
* loop that never reaches 0 dB has no margin to speak of, so it reads 0.
let pm_deg = 0
let ugf_mhz = 0
let crossings = 0
let last = 0
let k = 1
let npts = length(loop_db)
while k < npts
  if (loop_db[k-1] ge 0) and (loop_db[k] lt 0)
    let share = loop_db[k-1]/(loop_db[k-1] - loop_db[k])
    let pm_k = 180 + loop_deg[k-1] + share*(loop_deg[k] - loop_deg[k-1])
    if (crossings eq 0) or (pm_k lt pm_deg)
      let pm_deg = pm_k
      let ugf_mhz = (real(frequency[k-1]) + share*(real(frequency[k]) - real(frequency[k-1])))/1e6
    end
    let crossings = crossings + 1
    let last = k
  end
  let k = k + 1
end

* Mid-band dip: the least phase below the last fall through 0 dB, as degrees above -180, and the
* loop gain there. Below zero the loop is conditionally stable, and the gain says how far the
* loop gain must fall before a crossing lands in the dip.
let dip_deg = 180 + loop_deg[0]
let dip_gain_db = loop_db[0]
let k = 1
while k < last
  if 180 + loop_deg[k] lt dip_deg
    let dip_deg = 180 + loop_deg[k]
    let dip_gain_db = loop_db[k]
  end
  let k = k + 1
end

echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "crossings = $&crossings"
echo "dip_deg = $&dip_deg"
echo "dip_gain_db = $&dip_gain_db"
echo "loop_dc_db = $&dc_gain_db"
echo "vcm_err_mv = $vcm_err_mv"
echo "vod_op_mv = $vod_op_mv"
echo "vc_v = $vc_v"
.endc
.end
