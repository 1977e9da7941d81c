# Jured datasheet

Jured is the energy-detection baseband of a non-coherent IR-UWB receiver in SKY130. It squares
the 3 to 5 GHz differential pulse from the LNA in a complementary squarer, integrates the result
over a 32 ns window and decides pulse or no pulse once a frame. A two-stage trim, searched by
the controller over empty windows after reset or recal, removes the squarer's offset. The core
runs from 1.62 to 1.98 V and -40 to 85 C.

Every figure names where it comes from:

- **extracted**: a transistor simulation in which the squarer with its CMFB is the Magic
  extraction of the drawn cell (capacitance only) and every other block its schematic, with
  junction areas and estimated wire loads;
- **schematic**: a transistor simulation of schematics only;
- **model**: the Verilog-A model (model/), with its parameters drawn from the block benches at
  the same corner, or an estimate from a .noise run.

Unless a row says otherwise, a figure comes from `signoff run signoff/jured.toml` as
`bash .ci/run` runs it on a clean clone ("CI run" below, commit named in the README's results).
Corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C, high R and C), ff (1.98 V, 85 C, low R and C), sf
and fs (1.8 V, 27 C).

## Pins

| pin | direction | function |
|---|---|---|
| in_p, in_n | analog in | pulse from the LNA, 0.9 V common mode, AC-coupled inside |
| ibias | analog in | bias current, 10 uA into the pin |
| vref | analog in | 0.9 V reference for the output common modes |
| thr_p, thr_n | analog in | detection threshold, differential at the integrator output (12 mV in every bench) |
| clk | in | 125 MHz frame clock |
| rst_n | in | asynchronous reset, active low; its release starts the wait and the search |
| recal | in | a rising edge starts a new wait and search at the end of the frame, without a supply cycle |
| det | out | the comparator's decision for the previous frame, once cal_done is high |
| cal_done | out | high from the frame after the search until the next reset or recal |
| cal_rail | out | high when either trim stage ended on an end code |
| vdd, vss | supply | 1.62 to 1.98 V |

The squarer outputs out_p and out_n of jured_top are brought out for test only. The controller
drives the core's frame lines (int, rst, strobe, cal) and the codes (coarse[6:0], trim[5:0],
half) through kit buffers.

## Timing

A frame is seven clock cycles (56 ns): two cycles of reset (rst), four of integration (int,
32 ns) and one in which the comparator is strobed (strobe). det changes at the end of each
frame and carries the decision of the frame before. In a detection bench the pulse peaks 10 ns
into the window.

| event | frames | time |
|---|---|---|
| wait for the biases after rst_n or recal (the fine DAC's reference settles in about 70 us) | 1400 | 78.4 us |
| coarse search: 7 bits, 63 votes each, 4 + 2k settling frames before bit k | 495 | 27.7 us |
| fine search: 20 settling frames, then 6 bits of 63 votes | 398 | 22.3 us |
| check frame, then cal_done | 1 | 56 ns |
| total from rst_n to cal_done | 2294 | 128.5 us |

recal passes a two-flop synchroniser and is held until the frame ends. While cal_done is low
det stays low and the comparator runs in cal (threshold zero).

## Performance

| figure | limit | tt | ss | ff | sf | fs | source |
|---|---|---|---|---|---|---|---|
| detect: 30 mVp flagged, empty windows quiet, search in the loop | 1 | 1 | 1 | 1 | 1 | 1 | extracted |
| S, integrated 30 mVp pulse (mV) |  | 28.7 | 34.6 | 24.9 | 29.8 | 27.4 | extracted |
| pulse margin over the 12 mV threshold (mV) | > 0 | 16.6 | 22.6 | 10.8 | 20.0 | 16.0 | extracted |
| empty-window margin (mV) | > 0 | 12.0 | 11.9 | 14.1 | 9.7 | 11.4 | extracted |
| fine end code of the search | 1 to 62 | 16 | 14 | 18 | 15 | 17 | extracted |
| detect_20mv, stretch | 1 | 1 | 1 | 0 | 1 | 0 | extracted |
| squarer gain, 50 mVp 4 GHz tone (dB) | >= 0 | 8.02 | 10.57 | 5.79 | 8.25 | 7.66 | extracted |
| squarer conversion K (1/V) |  | 50.4 | 67.5 | 39.0 | 51.7 | 48.3 | extracted |
| squarer output time constant (ns) |  | 4.11 | 4.46 | 3.62 | 4.06 | 4.08 | extracted |
| CMFB phase margin (deg) | >= 45 | 84.8 | 86.4 | 76.5 | 85.5 | 83.8 | extracted |
| output common mode less vref (mV) | +-40 | 1.16 | 4.55 | -1.91 | 1.45 | 0.90 | extracted |
| integrator CM loop phase margin (deg) | >= 45 | 49.0 | 51.3 | 49.3 | 47.5 | 51.1 | schematic |
| integrator: error against linear up to 8 S (%) | <= 10 | 2.48 | 2.41 | 2.44 | 2.55 | 2.21 | schematic |
| integrator: reset residue after 10 ns (mV) | <= 3 | 0.0001 | 0.0180 | 0.0001 | 0.0001 | 0.0001 | schematic |
| start-up: common mode 2 us after the ramp (mV) | +-40 | 0.94 | 4.52 | -1.90 | 1.41 | 0.88 | extracted |
| start-up: Vod at the end of the wait less settled (S) | +-2 | 0.007 | 0.010 | 0.002 | 0.009 | 0.006 | extracted |
| coarse trim voltage drift (ppm/K) | +-100 | -16.9 | -0.5 | -18.5 | -14.0 | -16.4 | schematic |
| fine DAC's DNL, nominal (LSB) | <= 0.5 | 0.019 | 0.023 | 0.028 | 0.040 | 0.009 | schematic |
| model against transistors, 30 mVp pulse (%) | <= 15 | 0.97 | 0.65 | 4.38 | 0.51 | 1.32 | model and extracted |
| comparator: decisions 0.5 mV about a zero and 1 mV about a 10 mV threshold, row cmp_decide | 1 | 1 | 1 | 1 | 1 | 1 | schematic |
| comparator: clk to q (ns) |  | 0.55 | 1.01 | 0.47 | 0.53 | 0.64 | schematic |

The comparator's inputs come through 10 kohm and 1 pF, as the held integrator presents them; its
clk-to-q delay is printed by the cmp bench and gates nothing.

Power is 1.63 mW at tt, 1.8 V, 27 C with the search idle (limit 1.8 mW, extracted, with the
controller as kit transistors, averaged over frame 1 of the wait). The squarer takes 0.85 mW, its bias 0.24 mW and the integrator
0.33 mW (sqgain and integ benches, tt).

The squarer gain at tt rises with the tone amplitude as a square law should, crossing 0 dB near
20 mVp, and is flat within 0.6 dB from 3 to 5 GHz at 50 mVp (`make plots`, extracted).

![squarer gain](squarer_gain.png)

![S and margins](detect_corners.png)

![integrator linearity](integrator_linearity.png)

![loop gains](loop_gains.png)

The CMFB loop's phase dips to about -170 degrees near 1 MHz, where its gain is still about
40 dB, and recovers before the crossing, so the loop is stable with the margins in the table.
The plots are made by doc/plots.py (`make plots`) from the bench logs of the CI run and from
`signoff sim` sweeps of the sqgain bench at tt.

## Trim

Mismatch leaves the squarer with an offset of sigma 92.9 S at tt before trim (sqoff, 30
samples, extracted), which the 7-bit coarse stage reaches to about -550 and +460 S. The 6-bit fine
DAC and the half-step unit then leave a DC residual within about half a fine step. The trim
bench reads each sample at 1.62 V, ss, -40 and 85 C (30 samples each, extracted squarer, CI run):

| figure | -40 C | 85 C | source |
|---|---|---|---|
| coarse end codes | 42 to 88 | 42 to 89 | extracted |
| fine end codes | 8 to 43 | 8 to 41 | extracted |
| fine step (S) | 0.224 to 0.402 | 0.184 to 0.293 | extracted |
| fine DAC's DNL (LSB), row dac_dnl_mismatch, limit 0.5 | 0.052 to 0.339 | 0.037 to 0.242 | schematic, dac bench |
| DC residual after the half step (fine steps), row trim_residual, limit 0.5 | -0.475 to +0.512 (one sample over) | -0.480 to +0.418 | extracted |
| output common mode at the final code, less vref (mV) | -2.3 to +9.3 | -4.0 to +7.2 | extracted |
| squarer gain at the final code (dB) | 9.3 to 11.0 | 6.2 to 7.3 | extracted |
| integrator gain G T/C of the sample | 10.6 to 18.3 | 9.2 to 13.7 | schematic |
| offset after the search with the window noise, mean and 3 sigma (% of S), row offset_trim, limit 25% | -9.7, 222 (worst side 232%) | +16.9, 183 (worst side 200%) | model |

The fine DAC's bits are each one device of m=N mult=N, which draws the same spread as N units
but other draws than the earlier netlist, so these samples are not those of earlier runs. The
DNL row comes from the dac bench on the same 30 samples; every sample is monotonic, and the
nominal DAC reads 0.009 to 0.040 LSB at the five corners (row dac_dnl). A DAC with bit 3 drawn
at ten units instead of eight reads 1.98 LSB and is caught by that row (fault dac_bit3_weight).
The residual row is missed by one sample whose search ended 0.0017 step below zero and whose
half-step unit is 0.513 of a mean step, and it is listed: the window after the half step is
bounded by the local step, not by half a mean step.

With the window noise the fine code moves by up to six steps, because most of the noise lies
between 100 kHz and 9 MHz and is common to many of a decision's 63 votes, so offset_trim is out
of reach; its three records (doc/attempts, `make offset_trim_records`) give 191% and 147% with
255 votes and 104% and 108% with the noise halved in the model.

The drift figures below come from the samples of an earlier trim run (`signoff sim
signoff/jured.toml trim --corner ss` on commit 6d46ea2, before the DAC's bits were merged); the
readings at the other temperature and supply now run outside CI (`make trim_drift`). A part
trimmed at -40 C and read at 85 C with the same codes moves by 0.044 S/K (sigma over the 30
samples, extracted), up to 0.102 S/K. The worst part uses up half a fine step after 1.2 K,
so a part that warms must be searched again (recal). The model record of the worst part of an
earlier trim run (`make records`, on trim samples from before the coarse stage was cascoded,
with 0.112 S/K) trims it at -40 C, moves its offset by the measured 125 K drift,
and asserts recal: without noise the new search leaves 0.056 S (0.20 step), and with the window
noise 0.344 S (1.20 steps).

The supply moves a trimmed part too. Read at 1.98 V with the codes found at 1.62 V, the residual
shifts by -2.0 to +0.6 S at -40 C and -1.2 to +0.6 S at 85 C, and a part trimmed at -40 C and
1.62 V reads -13.5 to +13.6 S at 85 C and 1.98 V. Half a fine step is used up after 23 mV of
supply change for the worst sample, so recal must follow a change of the supply as well as of
the temperature.

| after trim at 1.62 V, ss | -40 C | 85 C | source |
|---|---|---|---|
| drift with temperature to the other end (S/K) | -0.095 to +0.102 | | extracted |
| drift with supply to 1.98 V (S/V) | -5.9 to +1.4 | -3.5 to +1.3 | extracted |
| supply change that uses half a fine step, worst sample (mV) | 23 | 30 | extracted |

![trim residual](trim_residual.png)

## Noise and sensitivity

The squarer noise is an estimate from a .noise run of bias, squarer and loaded integrator at tt,
weighted by the window's |T sinc(fT)|^2 from 1 kHz (nothing below 1 kHz is counted) to 100 GHz
(`make budget`, model): sigma = 1.33 S a window, about 69% of it the 1/f noise of the NMOS pair
and its copy. ngspice has no periodic noise analysis, so the switching of the integrator is not
in it.

| figure | value | source |
|---|---|---|
| window noise sigma, tt | 1.33 S | model (.noise estimate from 1 kHz) |
| false flags of an empty window at the 12 mV threshold | 38% (estimate), 98 of 300 frames | model |
| misses of a 30 mVp pulse at the 12 mV threshold | 34% (estimate), 107 of 300 frames | model |
| sensitivity: amplitude at which both rates are 1e-3 (threshold 126 mV) | 88 mVp | model (.noise estimate) |
| at 88 mVp: false flags, misses | 0 of 3000, 5 of 3000 frames | model |

The counted rates come from `make records`: the model chain at tt with a seeded per-frame noise
record sized from the same .noise spectrum (correlated below half the frame rate). 3000 frames
do not resolve a rate of 1e-3 (about three errors of each kind are expected). The 30 mVp pulse
of the specification is detected at every corner in the noiseless transistor benches, but with
this noise a single window decides it about two times in three.

## Model

The Verilog-A model (squarer with its output pole and an offset input, both trim stages with
measured steps and the coarse stage's square-law bend, integrate-and-dump with its gain, soft
limit and reset, comparator with threshold and noise input) takes int, rst and the codes as
continuous inputs. Its parameters come from the sqgain and integ benches at each corner (model
bench), and for a trim sample from that sample's own readings.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| K (1/V), from sqgain | 50.4 | 67.5 | 39.0 | 51.7 | 48.3 |
| output pole (ns), from sqgain | 4.11 | 4.46 | 3.62 | 4.06 | 4.08 |
| integrator gain G T/C, from integ | 12.09 | 10.85 | 13.63 | 12.20 | 11.98 |
| integrator soft limit (V), from integ | 0.93 | 0.84 | 1.05 | 0.92 | 0.98 |
| S of the transistors, squarer and integrator (mV) | 28.83 | 35.13 | 24.37 | 30.02 | 27.31 |
| S of the model (mV) | 29.11 | 34.90 | 25.44 | 30.17 | 27.67 |
| model less transistors (%) | +0.97 | -0.65 | +4.38 | +0.51 | +1.32 |

A 30 mVp pulse integrated by the model agrees with the transistors within the 15% of the
specification at every corner (row model_agreement). At start-up (`make records`, model, with
the transistors' Vod after a 1 us supply ramp fed to the offset input and the product's
1400-frame wait) the search ends at coarse 79, fine 9 with the half step on, no rail, and a
residual of 0.043 S; the empty frame after it is quiet and the 30 mVp frame is flagged.

## Logic

The controller (rtl/jured_ctrl.sv) passes its self-checking Icarus bench (rtl/tb/, `logic`
bench): 1481 searches and 10182 checks with no failure, covering offsets at k + 1/2 +- 0.05 fine
steps of both signs, two coarse steps in quarter-step increments at step ratios of 31.5 and 46.7
(fine end codes 8 to 54), both rails, a decision flip probability of 0.2 a window, recal during
detection and reset in mid-search. The reset test finds no unknown output on the RTL or on the
gate-level netlist with the kit's cell models. A SAR slip (the coarse MSB decided on the wrong
comparator level) gives 4185 failures, so the fault is caught.

Through the stock OpenROAD flow on sky130hd (flow/run_flow.sh, slow ss_n40C_1v60 and fast
ff_n40C_1v95 Liberty, 5% derate on every cell and net delay, 8 ns clock) the controller has
376 cells in 8312 um^2, worst setup slack 2.29 ns and worst hold slack 0.22 ns
over both corners, and no routing, DRC or antenna violation.

## Layout

The squarer with its CMFB is drawn by layout/jured_sq.py in common-centroid arrays and passes
Magic DRC, KLayout DRC and netgen LVS (`signoff run signoff/jured_sq.toml`).

![jured_sq layout](jured_sq_layout.png)

## How it was run

The CI run is `bash .ci/run` on a clean clone with an empty HOME, on a machine of 8 cores
(commit 867efbf): 29.2 minutes of wall time, 147.5 minutes of user time and 4.9 of system time,
so 152 core-minutes against the 60 that CI is to take (listed as ci_time in signoff/pending).
Each sign-off runs its benches on every core, one sign-off after the other. The table gives each
bench's runs and the time from the first to the last file of each run, summed
(sweeps/bench_times.py, printed at the end of the CI log). With every core busy a run takes 1.3
to 1.7 times its CPU time alone on this machine (eight copies of one 600 ns detect transient took
31 to 45 s each, one alone 22 to 27 s), so the last column is the smaller figure.

| bench | runs | minutes, summed | longest run (min) | one run alone (CPU) |
|---|---|---|---|---|
| detect | 9 | 60.3 | 7.0 | 253 s at tt (`make detect`) |
| trim | 60 | 32.3 | 1.4 | about 25 s a sample at ss |
| sqoff | 210 | 15.6 | 0.14 | 3 s |
| startup | 5 | 10.7 | 4.7 | 85 s at tt, 18 s at ss |
| dac | 70 | 5.6 | 0.12 | 3 to 5 s |
| model | 5 | 3.9 | 0.8 | |
| power | 1 | 3.8 | 3.8 | |
| flow | 1 | 3.7 | 3.7 | |
| logic | 2 | 2.4 | 1.3 | |
| sqgain, jured | 5 | 2.4 | 0.6 | 17 s |
| faults (cmfb, dac, logic) | 5 | 1.9 | 1.3 | |
| sqgain, jured_sq | 5 | 1.9 | 0.4 | 17 s |
| integ | 5 | 1.4 | 0.3 | 13 s at ss |
| every other bench | 44 | 1.6 | | |

The README's main job, `make detect` (one detect transient at tt with its build), took 4.25
minutes of wall time, 253 s of user and 3 s of system time, on an idle machine (commit 2d27774,
whose detect bench is this one).

## Open figures

Rows that are not met are listed with their reasons in signoff/pending, and their attempts in
doc/design_notes.md: the offset after trim (offset_trim), the window noise against its target,
the drift of a trimmed part with temperature and with supply, and the move of the model's trim
figure by the DAC bit-weight fault. The stretch rows missed are the 6 dB gain at ff and the
20 mVp detection at ff and fs.
