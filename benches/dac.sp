Jured trim DAC, static sweep of all 64 codes
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.csparam vddc={vdd}

* supply
vsup sup 0 {vdd}
rsup sup vdd 10
vmdd vdd vddac 0

* vbd diode as in jured_bias
ibd vdd vbd 1u
XMBD vbd vbd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* code inputs and drivers
* One source carries the code, and each bit is decoded from it, so that a .dc sweep steps through
* the codes and starts each from the last one's solution.
vcode code 0 0
bc5 c5 0 V = {vdd} * (floor(v(code)/32 + 1e-3) - 2*floor(v(code)/64 + 1e-3))
bc4 c4 0 V = {vdd} * (floor(v(code)/16 + 1e-3) - 2*floor(v(code)/32 + 1e-3))
bc3 c3 0 V = {vdd} * (floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3))
bc2 c2 0 V = {vdd} * (floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3))
bc1 c1 0 V = {vdd} * (floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3))
bc0 c0 0 V = {vdd} * (floor(v(code) + 1e-3) - 2*floor(v(code)/2 + 1e-3))
XI5 c5 0 0 vdd vdd tb5 sky130_fd_sc_hd__inv_2
XI4 c4 0 0 vdd vdd tb4 sky130_fd_sc_hd__inv_2
XI3 c3 0 0 vdd vdd tb3 sky130_fd_sc_hd__inv_2
XI2 c2 0 0 vdd vdd tb2 sky130_fd_sc_hd__inv_2
XI1 c1 0 0 vdd vdd tb1 sky130_fd_sc_hd__inv_2
XI0 c0 0 0 vdd vdd tb0 sky130_fd_sc_hd__inv_2
XJ5 tb5 0 0 vdd vdd t5 sky130_fd_sc_hd__inv_2
XJ4 tb4 0 0 vdd vdd t4 sky130_fd_sc_hd__inv_2
XJ3 tb3 0 0 vdd vdd t3 sky130_fd_sc_hd__inv_2
XJ2 tb2 0 0 vdd vdd t2 sky130_fd_sc_hd__inv_2
XJ1 tb1 0 0 vdd vdd t1 sky130_fd_sc_hd__inv_2
XJ0 tb0 0 0 vdd vdd t0 sky130_fd_sc_hd__inv_2

* half-step unit, off during the sweep
vh h 0 0
vhb hb 0 {vdd}

XDUT t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 h hb outp outn vbd vddac 0 jured_dac

* outputs held at 0.9 V through current meters
vhp hp 0 dc 0.9 ac 1
rhp hp mp 100
vmp mp outp 0
vhn hn 0 dc 0.9
rhn hn mn 100
vmn mn outn 0

* At 1.62 V and -40 C Newton from the kit's starting guesses fails at most codes, so go to gmin
* stepping at once.
.option noopiter

.control
set num_threads=1
let held = vector(2)

* code sweep
dc vcode 0 63 1
let ip = i(vmp)
let in = i(vmn)
let idd = i(vmdd)

* linearity in steps
let idiff = in - ip
let step = (idiff[63] - idiff[0]) / 63
let steps = (idiff[1,63] - idiff[0,62]) / step
let codes = vector(64)
let inl = abs(idiff - idiff[0] - codes * step) / step
let iu_na = 1e9 * mean(ip + in) / 64
let step_na = 1e9 * step
let dnl_lsb = vecmax(abs(steps - 1))
let inl_lsb = vecmax(inl)
let mono = vecmin(steps) gt 0
let p_dac_mw = 1e3 * vddc * mean(idd + ip + in)
let leak_pa = 1e12 * abs(ip[63])

* zero crossing
let zero_code = -1
let code = 0
while code < 63
  if idiff[code] <= 0
    if idiff[code + 1] > 0
      let zero_code = code - idiff[code] / (idiff[code + 1] - idiff[code])
    end
  end
  let code = code + 1
end

echo "iu_na = $&iu_na"
echo "step_na = $&step_na"
echo "zero_code = $&zero_code"
echo "dnl_lsb = $&dnl_lsb"
echo "inl_lsb = $&inl_lsb"
echo "mono = $&mono"
echo "p_dac_mw = $&p_dac_mw"
echo "leak_pa = $&leak_pa"
set step_a = $&step

* half-step unit in steps, at the last code
alter vcode dc = 63
op
let off_diff = i(vmn) - i(vmp)
set off_a = $&off_diff
alter vh dc = $&vddc
alter vhb dc = 0
op
let half_step = (i(vmn) - i(vmp) - $off_a) / $step_a
echo "half_step = $&half_step"
alter vh dc = 0
alter vhb dc = $&vddc

* output resistance and capacitance at mid code
alter vcode dc = 31
op
let held[0] = i(vmp)
alter vhp dc = 1.0
op
let held[1] = i(vmp)
let rout_gohm = 1e-9 * 0.1 / abs(held[1] - held[0])
echo "rout_gohm = $&rout_gohm"
alter vhp dc = 0.9

ac lin 1 10meg 10meg
let cout_ff = 1e15 * abs(imag(i(vmp))) / (2 * pi * 10e6)
echo "cout_ff = $&cout_ff"
.endc
.end
