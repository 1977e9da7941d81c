# Jured

Jured is the energy-detection baseband of a non-coherent impulse-radio UWB receiver, a hard IP
in SKY130 for 1.62 to 1.98 V and -40 to 85 C. It squares the 3 to 5 GHz differential pulse from
the LNA in a complementary squarer, integrates the result over a 32 ns window and decides pulse
or no pulse with a StrongARM comparator. Mismatch leaves the squarer with an offset of about
50 S (S is the integrated 30 mVp signal), so the output is trimmed in two stages: a 7-bit
coarse stage shifts the gate voltages of the squarer's copy loads, and a 6-bit current-steering
DAC at the outputs finishes the job. A small SystemVerilog controller searches both codes over
empty windows after power-up or recal, then switches on a half-step unit that centres the
residual. Its main figure is detection of a single 30 mVp pulse at every corner.

```
      ibias (10 uA)                 vref (0.9 V)                 thr_p / thr_n
           |                             |                             |
      [jured_bias] --- replica biases ---+                             |
           |                             v                             v
 in_p/in_n -> [jured_sq] -----------> out_p/out_n -> [jured_int] -> o_p/o_n -> [jured_cmp] -> q
 100 ohm       NMOS pair -> out_n,   ^        ^        gm stage,      4-input StrongARM,
               PMOS pair -> out_p,   |        |        MIM hold,      SR latch,
               copy loads, 5T CMFB   |   [jured_dac]   int / rst      cal: threshold 0
                                     |    6-bit, half    ^  ^             |
                  gln/gpl      [jured_cdac]   step       |  |             |
                  (copy gates)   7-bit coarse  ^         |  |             |
                                     ^         |         |  |             |
                                     +-- coarse, trim, half -- [jured_ctrl] <--+  clk 125 MHz,
                                                        det, cal_done, cal_rail    rst_n, recal
```

| block | file | what it holds |
|---|---|---|
| jured_bias | cells/jured_bias.spice | replica biases for the pairs and loads, vbi and vbd, and a slow loop that holds the CMFB slices at their design current |
| jured_sq | cells/jured_sq.spice, layout/jured_sq.py | complementary squarer, gate links, copy loads, 5T CMFB with two correction slices; drawn in common centroid |
| jured_cdac | cells/jured_cdac.spice | 7-bit coarse trim: opposite currents into the copy loads' gate networks, from vref/2 over a res_high_po |
| jured_dac | cells/jured_dac.spice | 63 steered units, one fixed unit on out_n (zero at code 31), one half-step unit |
| jured_int | cells/jured_int.spice | degenerated gm stage, MIM hold capacitors, transmission-gate reset, common-mode loop |
| jured_cmp | cells/jured_cmp.spice | StrongARM with signal and threshold pairs, NAND SR latch |
| jured_tdac | cells/jured_tdac.spice | threshold DAC from vref, 6 bits in two ranges (0.75 and 3.0 mV steps); own bench, not yet in jured_top |
| jured_ctrl | rtl/jured_ctrl.sv | frames, 1400-frame settling wait, coarse then fine search with votes and settling waits, half step, recal, detection flag |
| jured_top | cells/jured_top.spice | the blocks and their kit-cell drivers, included by the system benches |
| behavioural model | model/*.va | Verilog-A squarer, trim stages, integrator and comparator, compiled by OpenVAF (`make model`) |
| logic bench | rtl/tb/ | self-checking Icarus bench around a model of the analog, and the reset test |
| flow | flow/orfs/, flow/run_flow.sh | the controller through the stock OpenROAD flow on sky130hd |

![jured_sq layout](doc/jured_sq_layout.png)

The drawn squarer (layout/jured_sq.py, `make layout`; plot by `make layout_png`) passes Magic
DRC, KLayout DRC and netgen LVS in `signoff run signoff/jured_sq.toml`. Every bench in
`signoff/jured.toml` that contains the squarer simulates its extracted netlist, with Magic's
unit transistors merged into m=N devices and every extracted capacitor kept (`make extracted`).

## Results

The datasheet, doc/datasheet.md, gives every figure with its source and the main curves. Every
figure below comes from `signoff run signoff/jured.toml` as `bash .ci/run` runs it on a clean
clone (run: `bash .ci/run` on commit 83860f1, "the CI run"), unless another run is named. The
squarer is simulated from its extracted layout (Magic, capacitance, parallel units merged) and
every other block from its schematic with junction areas and estimated wire loads; the figures
are marked "extracted squarer". Corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C, high R and C), ff
(1.98 V, 85 C, low R and C), sf and fs (1.8 V, 27 C).

| row | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| detect (30 mVp flagged, empty windows quiet, search in the loop) | 1 | 1 | 1 | 1 | 1 | 1 |
| S, integrated 30 mVp pulse (mV) | | 29.9 | 32.7 | 25.3 | 31.1 | 28.6 |
| pulse margin over the 12 mV threshold (mV) | > 0 | 15.3 | 26.2 | 11.6 | 20.2 | 19.0 |
| empty-window margin (mV) | > 0 | 14.6 | 6.3 | 13.7 | 10.9 | 9.6 |
| end codes, coarse / fine (cal_rail 0 everywhere) | | 64 / 12 | 64 / 12 | 64 / 15 | 64 / 11 | 64 / 14 |
| detect_20mv (stretch) | 1 | 0 | 1 | 0 | 1 | 1 |
| sq_gain (dB) | >= 0 | 8.34 | 10.04 | 5.94 | 8.59 | 8.00 |
| sq_gain_6db (stretch) | >= 6 | met | met | 5.94, missed | met | met |
| sq_input_cap, each input at 4 GHz (pF) | <= 0.5 | 0.327 | 0.330 | 0.325 | 0.326 | 0.327 |
| sq_flat_3g / sq_flat_5g, gain against 4 GHz (dB) | +-1 | +0.59 / -0.70 | +0.58 / -0.67 | +0.72 / -0.71 | +0.59 / -0.68 | +0.60 / -0.67 |
| sq_tau_8ns, squarer output time constant (ns, stretch) | <= 1.5 | 3.03 | 3.27 | 2.68 | 2.99 | 3.01 |
| cmfb_pm (deg) | >= 45 | 86.3 | 94.1 | 76.9 | 86.6 | 85.6 |
| cmfb_vcm (mV) | +-40 | 1.56 | 5.03 | -1.57 | 1.90 | 1.28 |
| int_cmfb_pm (deg) | >= 45 | 49.0 | 51.3 | 49.3 | 47.5 | 51.1 |
| startup, common mode 2 us after the ramp starts (mV) | +-40 | 1.71 | 5.04 | -1.24 | 1.82 | 1.96 |
| startup_wait_vod, Vod at the end of the wait less settled (S) | +-2 | 0.006 | 0.008 | 0.002 | 0.007 | 0.004 |
| int_linearity (%) | <= 10 | 2.47 | 2.41 | 2.44 | 2.55 | 2.21 |
| int_reset, residue after 10 ns (mV) | <= 3 | 0.0005 | 0.017 | 0.0006 | 0.0003 | 0.0003 |
| cdac_drift, coarse trim voltage (ppm/K, schematic) | +-100 | -14.5 | -1.1 | -15.5 | -11.5 | -15.9 |
| dac_dnl, fine DAC's largest step error (LSB, schematic) | <= 0.5 | 0.019 | 0.023 | 0.028 | 0.040 | 0.009 |
| cmp_decide, decisions 0.5 mV about a zero and 1 mV about a 10 mV threshold (schematic) | 1 | 1 | 1 | 1 | 1 | 1 |
| power (mW) | <= 1.8 | 1.66 | | | | |
| model_agreement, model against transistors on one 30 mVp pulse (%) | <= 15 | 0.74 | 0.40 | 4.42 | 0.24 | 1.10 |
| nominal_s, S of the nominal squarer and integrator against the trim bench's unit of 30.13 mV (%) | +-0.5 | -0.087 | | | | |
| noise_sigma, whole-chain window noise over 32 ns (S, .noise estimate from 1 kHz) | <= 0.6 | 0.903, missed | 0.726 | 1.139 | 0.895 | 0.908 |
| window noise over 16 ns / 8 ns (S, same estimate) | | 0.493 / 0.270 | 0.394 / 0.213 | 0.627 / 0.349 | 0.488 / 0.268 | 0.496 / 0.272 |
| amplitude at which both error rates are 1e-3 over 32 ns (mVp, Gaussian, same estimate) | | 70.9 | 63.5 | 79.6 | 70.5 | 71.1 |
| logic_bench, failed checks | 0 | 0 | | | | |
| logic_reset, unknown outputs after reset (RTL and gate level) | 0 | 0 | | | | |
| flow_setup / flow_hold, worst slack at slow and fast Liberty, 5% derate (ns) | >= 0 | 2.29 / 0.22 | | | | |
| flow_violations, routing, DRC and antenna | 0 | 0 | | | | |

That CI run took 9.1 minutes of wall time on 8 cores and 3055.4 s of user and 108.1 s of system
time (`/usr/bin/time -v`, empty HOME), 52.7 core-minutes against the 60 that CI is to take. Before
the fifth round of cuts (design notes, CI time) the same rows took 57.4 to 60.9 core-minutes in
three runs, and 61.2 in a run with the first two cuts on a slower afternoon; this machine's speed
moves by about a tenth between runs, and the design notes list every run. No run took more than 2.4
minutes. The main job, `make detect` with its build, took 2:06.7 minutes of wall time on one core
on the same clean clone after that CI (124.6 s user, 1.8 s system, `taskset -c 0 /usr/bin/time
-v`). The CI of b06a81d, which adds the window, cmpoff and tdac benches and changes no earlier
figure, took 8.6 minutes and 2941.4 s of user and 102.1 s of system time, 50.7 core-minutes, on a
faster hour. The datasheet gives the time of every bench.

Mismatch, 30 fixed seeds (sqoff bench, extracted squarer): sigma of the offset before trim,
referred to the squarer output, is 51.2 S at tt, 54.4 S at ss, 43.7 S at ff, 52.9 S at sf and
49.2 S at fs (row sq_offset_sigma, limit 116 S), and sigma of each sample's offset over the
coarse stage's reach on its side is 0.113 to 0.115 at every corner and at 1.62 V, ss, -40 and
85 C (rows sq_offset_reach and sq_offset_reach_low_supply, limit 0.25). The coarse stage reaches
-550 to -429 S and +352 to +453 S at tt.

After trim (trim bench, extracted squarer, 30 seeds at 1.62 V, ss, -40 and 85 C): every sample
ends off both rails of both stages (coarse 51 to 79, fine 8 to 49), with the output common mode
within -4.1 to +11.0 mV and the gain at the final code from 6.1 to 10.4 dB. The DC residual after
the half step is -0.507 to +0.476 fine steps, so one sample (1 at -40 C, whose search ended more
than one mean fine step below zero) misses row trim_residual; it is listed. The fine DAC's DNL
over the same samples is 0.037 to 0.339 LSB, every sample monotonic (row dac_dnl_mismatch, limit
0.5, schematic). Detection with mismatch holds on the three tt seeds (row detect_mismatch: coarse
61, 74 and 63, pulse margins 14.7 to 20.6 mV, empty margins 9.9 to 15.1 mV) and with the coarse
search forced 0.9 of a coarse step below zero at ss (row detect_deep_residual: 17.2 and 15.4 mV).
The row offset_trim comes from the Verilog-A model, which runs the controller's search in
d_cosim over each sample's offset, measured steps and a noise record from the same sample's
.noise run: mean and three sigma of the offset after trim is 105.4% of S at -40 C and 107.2% at
85 C against a limit of 25% (232% and 200% before the quieter squarer). It is out of reach by
analysis, and signoff reports it so with the three records that the lock names; the fourth,
on this squarer, is doc/attempts/offset_trim_quieter_squarer.txt.

Noise and sensitivity. The noise bench runs .noise on the whole chain (bias, extracted squarer,
both trim stages, integrator, with the comparator's input noise by hand estimate) and weights
it by each window; the figures above are .noise estimates from 1 kHz. The noise is 0.90 S at tt
over 32 ns against the 0.6 S of row noise_sigma (1.49 S before the quieter squarer); it is
listed, with four attempts in doc/design_notes.md. The largest parts at tt are the NMOS copy
load (27%) and each half of the NMOS pair (13%). ngspice's transient devices are silent, so
every detect row above is noiseless. The model counts the error rates with a seeded noise record
drawn from the whole chain's spectrum at tt (white and 1/f parts, frames as long as the
product's; `make rates`, doc/records/detection_rates.txt, model figures on commit beb7492, whose
circuit is the CI run's): at 30 mVp and the 12 mV threshold, 849 false flags in 3000 empty
frames (28.3%, 26.7 to 29.9% at 95%, Gaussian estimate 33%) and 835 misses in 3000 pulse frames
(27.8%, 26.2 to 29.5%, estimate 25%); at 70.2 mVp with an 83.1 mV threshold, where the Gaussian
estimate puts both at 1e-3, 3 false flags (0.02 to 0.29%) and 4 misses (0.04 to 0.34%) in 3000
each, which is consistent with 1e-3 but does not resolve it.

A part trimmed at -40 C drifts by 0.044 S/K (sigma) and reads up to 13 S off at 85 C, so it needs
a new search (recal) after 1.2 K for the worst sample; read at 1.98 V, the same parts move by
-5.9 to +1.4 S/V, so recal must also follow a supply change of more than 23 mV (listed as
retrim_temperature and retrim_supply). These figures come from the trim samples of commit
6d46ea2, before the quieter squarer (`signoff sim signoff/jured.toml trim --corner ss`); the
readings at the other temperature and supply run outside CI (`make trim_drift`) and were not
rerun on this squarer. Crossings of the ranges (passives against transistors, ff at 1.62 V) are
in `doc/design_notes.md`; they were run before the quieter squarer and not since.

Toward the modes (the programmable window and the on-chip threshold, not yet in the product's
controller or core; listed; figures from the CI run of b06a81d). The window bench integrates one 30 mVp pulse on the whole core at
fixed codes (tt, extracted squarer): an 8 ns window holds 0.91, 0.87 and 0.74 of the 32 ns
figure with the pulse peak 1, 2 and 4 ns after it opens, a 16 ns window 0.99 to 0.995, because
the squarer's output pole (3.0 ns) spreads the squared pulse. The comparator's trip point in cal
mode has a sigma of 7.13 mV over 30 mismatch samples (cmpoff bench, schematic), twice the review's
estimate, so the fine search must run again at each window length. The threshold DAC jured_tdac
(tdac bench, schematic, every corner) reaches 187.5 to 189.5 mV in steps of 0.75 mV (low range)
and 3.0 mV (high range), monotonic within each range, drifts by at most 0.15 step from -40 to 85
C, settles after a strobe within 9.4 ns and draws 10 to 14 uW.

## Running it

The project needs ngspice 45 with XSPICE and Icarus support, Icarus Verilog, Yosys, the SKY130
PDK under `PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the sign-off command
`signoff`, which judges every row against the locked limits. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

The main job, one whole-circuit detect transient at the typical corner, search in the loop
(builds the controller, the pulse stimulus and the extracted squarer first):

    make detect

The tests: Python packages, build, pytest, the error budget, `signoff run` on every
configuration in `signoff/` (its detect bench runs the main job's transient at tt among its
runs), the pending list, and the run time of every bench with the CPU time of the whole:

    bash .ci/run

Besides ngspice, Icarus and Yosys, the build and the benches use OpenVAF and Verilator (the
model and the controller that its search runs), OpenROAD with OpenROAD-flow-scripts under
`FLOW_HOME` and KLayout (the flow), and Magic and netgen (the drawn squarer). Outside CI,
`make rates` counts the model's error rates at tt into `doc/records/detection_rates.txt`,
`make trim_drift` reads every trim sample at the other temperature and supply as well,
`make records` then runs the model's long records (detection rates, retrim over temperature with
recal, start-up after a supply ramp), `make trim_attempts` reruns the model's trim search with
more votes, less noise or none on a finished trim run, `make offset_trim_records` remakes the
three records of offset_trim in `doc/attempts` and `make offset_trim_record4` the fourth,
`make sqoff_nodeset` remakes the sqoff bench's starting guess after a change of the circuit,
`make logic` and `make flow` run those benches alone, and `make plots` draws the datasheet's
plots from a whole sign-off run.

Rows not met yet, and parts of the specification not built yet, are listed with their reasons
in `signoff/pending`. The error budget is `make budget`, and `make crossings` runs every block
bench at the crossings of the ranges that the locked corners leave out (outside CI, about an
hour of CPU). Design failures and their fixes are in `doc/design_notes.md`, and the review of the
plan is in `doc/design_review.rst`. gdstk, which draws the squarer, comes from PyPI with the
other packages in `requirements.txt`.
