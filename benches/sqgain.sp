* sqgain: squarer conversion gain with its bias and its real load
.param amp=0.025 freq=4g

* supplies, one source a block
* Separate sources with no series resistance, so each block's supply current can be read.
vsq vdd_sq 0 {vdd}
vbs vdd_b 0 {vdd}
vld vdd_l 0 {vdd}

* bias current and reference
ib vdd_b ibias 10u
vref vrs 0 0.9
rref vrs vref 1k
XCref vref 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

* differential tone from a 100 ohm source
vsp srcp 0 sin(0.9 {amp} {freq}) ac 0
vsn srcn 0 sin(0.9 {-amp} {freq}) ac 0 180
rsp srcp in_p 50
rsn srcn in_n 50

Xbias ibias vgn vgp vbn vbnc vbpc vbi vbd vc vdd_b 0 jured_bias
Xsq in_p in_n out_p out_n vref vgn vgp vbn vbnc vbpc gln gpl vc vc vdd_sq 0 jured_sq

* load: integrator held in reset, DAC at its centre code
Xint out_p out_n 0 vdd_l vdd_l 0 vref vbi o_p o_n pcm pcm vdd_l 0 jured_int
Xdac 0 vdd_l vdd_l vdd_l vdd_l vdd_l vdd_l 0 0 0 0 0 0 vdd_l out_p out_n vbd vdd_l 0 jured_dac

* differential test current for the output pole, zero at DC
iinj out_n out_p dc 0 ac 1

.control
set num_threads=1
save out_p out_n vref vdd_sq vdd_b vsq#branch vbs#branch srcp srcn in_p in_n

* The quiet operating point is the tone-off state, which a transient would only repeat.
op
let p_sq = -v(vdd_sq)*vsq#branch*1000
let p_bias = -v(vdd_b)*vbs#branch*1000
set p_sq = $&p_sq
set p_bias = $&p_bias
let vod_off = v(out_p)-v(out_n)
let vcm_off = (v(out_p)+v(out_n))/2
set vod_off = $&vod_off
set vcm_off = $&vcm_off

ac dec 40 1e5 1e10
let zd = v(out_p)-v(out_n)
let zdb = db(zd)
let z3 = zdb[0]-3
meas ac f3 when zdb=$&z3 fall=1
let tau_ns = 1e9/(2*pi*f3)
let rdiff_k = abs(zd[0])/1000
set tau_ns = $&tau_ns
set rdiff_k = $&rdiff_k

* capacitance that each 50 ohm source sees at 4 GHz
alter @iinj[acmag] = 0
alter @vsp[acmag] = 1
alter @vsn[acmag] = 1
ac lin 1 4e9 4e9
let cin_p = imag((v(srcp)-v(in_p))/50/v(in_p))/(2*pi*frequency)
let cin_n = imag((v(srcn)-v(in_n))/50/v(in_n))/(2*pi*frequency)
let cin_pf = 1e12*max(real(cin_p), real(cin_n))
set cin_pf = $&cin_pf

* tone peak, read from the source before it is switched off
let a = 2*@vsp[sin][1]
set tone = $&a
* A 10 ps step reads K 2.3% low at tt, so the tone keeps 5 ps.
tran 5p 60n 0 5p
let vod = v(out_p)-v(out_n)
meas tran vod_on avg vod from=40n to=60n
set vod_4g = $&vod_on

* the band edges, for the gain's flatness over the pulse's 3 to 5 GHz; the drawn squarer's own
* sign-off (signoff/jured_sq.toml) reads the gain only and sets sqgain_gain_only, since
* signoff/jured.toml runs this whole deck on the same extracted netlist
if $?sqgain_gain_only
  echo "band edges not run: sqgain_gain_only is set"
else
  alterparam freq=3g
  reset
  tran 5p 60n 0 5p
  let vod = v(out_p)-v(out_n)
  meas tran vod_3g avg vod from=40n to=60n
  set vod_3g = $&vod_3g
  alterparam freq=5g
  reset
  tran 5p 60n 0 5p
  let vod = v(out_p)-v(out_n)
  meas tran vod_5g avg vod from=40n to=60n
  set vod_5g = $&vod_5g
end
let vod_on = $vod_4g

let a = $tone
let vod_off = $vod_off
let vcm_off = $vcm_off
let dvod = vod_on - vod_off
let k_per_v = dvod/(a*a)
let gain_db = 20*log10(dvod/a)
let vod_off_mv = 1000*vod_off
let vcm_mv = 1000*vcm_off
let s_mv = 1000*k_per_v*0.03*0.03*1.71/32
let offset_s = vod_off_mv/s_mv
echo "gain_db = $&gain_db"
echo "k_per_v = $&k_per_v"
echo "vod_off_mv = $&vod_off_mv"
echo "offset_s = $&offset_s"
echo "vcm_mv = $&vcm_mv"
if $?sqgain_gain_only
else
  let flat_3g_db = 20*log10(($vod_3g - vod_off)/dvod)
  let flat_5g_db = 20*log10(($vod_5g - vod_off)/dvod)
  echo "flat_3g_db = $&flat_3g_db"
  echo "flat_5g_db = $&flat_5g_db"
end
echo "cin_pf = $cin_pf"
echo "tau_ns = $tau_ns"
echo "rdiff_kohm = $rdiff_k"
echo "p_sq_mw = $p_sq"
echo "p_bias_mw = $p_bias"
.endc
.end
