* Jured short windows: integrated 30 mVp pulse in 8, 16 and 32 ns windows at three leads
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

* 100 ohm differential source and the integrate line, from benches/window_frames.py
* Frame k starts at 8 ns + k*56 ns. Each window (8, 16, 32 ns) gets a lead-in frame, because
* the first frame after a change of window reads up to 0.5 mV off, then for each lead (1, 2,
* 4 ns) an empty frame and a pulse frame: the pulse frame of window W and lead L is frame
* 2 + 7*index(W) + 2*index(L). Every window closes 48 ns into its frame.
.include ../build/stim/window_frames.spice
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50

* clock, reset and strobe, edges 50 ps after the clock's
vclk clk 0 pulse(0 {vdd} 8n 100p 100p 3.9n 8n)
vrst rst_d 0 pulse({vdd} 0 24.05n 100p 100p 39.9n 56n)
vstb strobe_d 0 pulse(0 {vdd} 56.05n 100p 100p 7.9n 56n)

* trim at the tt search's end codes: coarse 64, fine 12, half step on
vcal cal_d 0 0
vhigh code_high 0 {vdd}
vlow code_low 0 0

xdut in_p in_n ibias vref thr_p thr_n clk int_d rst_d strobe_d cal_d
+ code_high code_low code_low code_low code_low code_low code_low
+ code_low code_low code_high code_high code_low code_low code_high q sq_p sq_n vdd 0 jured_top
xq_load q 0 0 vdd vdd q_next sky130_fd_sc_hd__inv_2

* reltol 1e-3 read every S_T about 1% high (s_t_32ns_4ns 30.16 mV against 29.82), whatever
* the step limit; 1e-4 with a 250 ps limit agrees with 1e-4 and 100 ps within 0.03%.
.option reltol=1e-4 klu noopiter

.control
set num_threads=1
save xdut.o_p xdut.o_n
tran 20p 1180n 0 250p
let vod = v(xdut.o_p) - v(xdut.o_n)

* each output read in the hold cycle, 3 ns after the window closes and before the strobe
* Every pulse frame of a window is set against the window's first empty frame, which like each
* pulse frame follows an empty one: an empty frame after a pulse frame reads 0.07 mV higher,
* what the pulse frame leaves behind.
let s_mv = vector(9)
let index = 0
let window_index = 0
foreach window 8 16 32
  let t_empty = 8n + (1 + 7*window_index)*56n + 51n
  meas tran vod_empty find vod at=$&t_empty
  let empty_mv = vod_empty*1000
  echo "empty_{$window}ns = $&empty_mv"
  let lead_index = 0
  foreach lead 1 2 4
    let t_pulse = t_empty + (1 + 2*lead_index)*56n
    meas tran vod_pulse find vod at=$&t_pulse
    let s_mv[index] = (vod_pulse - vod_empty)*1000
    let value = s_mv[index]
    echo "s_t_{$window}ns_{$lead}ns = $&value"
    let index = index + 1
    let lead_index = lead_index + 1
  end
  let window_index = window_index + 1
end

* share of the 32 ns, 4 ns figure
let index = 0
foreach window 8 16 32
  foreach lead 1 2 4
    let value = s_mv[index]/s_mv[8]
    echo "capture_{$window}ns_{$lead}ns = $&value"
    let index = index + 1
  end
end
.endc
.end
