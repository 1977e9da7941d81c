# Jured

Jured is the energy-detection baseband of a non-coherent impulse-radio UWB receiver, a hard IP
in SKY130 for 1.62 to 1.98 V and -40 to 85 C. It squares the 3 to 5 GHz differential pulse from
the LNA in a complementary squarer, integrates the result over a 32 ns window and decides pulse
or no pulse with a StrongARM comparator. Mismatch leaves the squarer with an offset of about
100 S (S is the integrated 30 mVp signal), so the output is trimmed in two stages: a 7-bit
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
| jured_bias | cells/jured_bias.spice | replica biases for the pairs and loads, vbi and vbd |
| jured_sq | cells/jured_sq.spice, layout/jured_sq.py | complementary squarer, gate links, copy loads, 5T CMFB with two correction slices; drawn in common centroid |
| jured_cdac | cells/jured_cdac.spice | 7-bit coarse trim: opposite currents into the copy loads' gate networks, from vref/2 over a res_high_po |
| jured_dac | cells/jured_dac.spice | 63 steered units, one fixed unit on out_n (zero at code 31), one half-step unit |
| jured_int | cells/jured_int.spice | degenerated gm stage, MIM hold capacitors, transmission-gate reset, common-mode loop |
| jured_cmp | cells/jured_cmp.spice | StrongARM with signal and threshold pairs, NAND SR latch |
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
figure below comes from `signoff run signoff/jured.toml` as `bash .ci/run` runs it on a
clean clone (run: `bash .ci/run` on commit 867efbf), unless another run is named. The squarer is simulated from its
extracted layout (Magic, capacitance, parallel units merged) and every other block from its
schematic with junction areas and estimated wire loads; the figures are marked "extracted
squarer". Corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C, high R and C), ff (1.98 V, 85 C, low R
and C), sf and fs (1.8 V, 27 C).

| row | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| detect (30 mVp flagged, empty windows quiet, search in the loop) | 1 | 1 | 1 | 1 | 1 | 1 |
| S, integrated 30 mVp pulse (mV) | | 28.7 | 34.6 | 24.9 | 29.8 | 27.4 |
| pulse margin over the 12 mV threshold (mV) | > 0 | 16.6 | 22.6 | 10.8 | 20.0 | 16.0 |
| empty-window margin (mV) | > 0 | 12.0 | 11.9 | 14.1 | 9.7 | 11.4 |
| end codes, coarse / fine (cal_rail 0 everywhere) | | 64 / 16 | 64 / 14 | 64 / 18 | 64 / 15 | 64 / 17 |
| detect_20mv (stretch) | 1 | 1 | 1 | 0 | 1 | 0 |
| sq_gain (dB) | >= 0 | 8.02 | 10.57 | 5.79 | 8.25 | 7.66 |
| sq_gain_6db (stretch) | >= 6 | met | met | 5.79, missed | met | met |
| cmfb_pm (deg) | >= 45 | 84.8 | 86.4 | 76.5 | 85.5 | 83.8 |
| cmfb_vcm (mV) | +-40 | 1.16 | 4.55 | -1.91 | 1.45 | 0.90 |
| int_cmfb_pm (deg) | >= 45 | 49.0 | 51.3 | 49.3 | 47.5 | 51.1 |
| startup, common mode 2 us after the ramp starts (mV) | +-40 | 0.94 | 4.52 | -1.90 | 1.41 | 0.88 |
| startup_wait_vod, Vod at the end of the wait less settled (S) | +-2 | 0.007 | 0.010 | 0.002 | 0.009 | 0.006 |
| int_linearity (%) | <= 10 | 2.48 | 2.41 | 2.44 | 2.55 | 2.21 |
| int_reset, residue after 10 ns (mV) | <= 3 | 0.0001 | 0.018 | 0.0001 | 0.0001 | 0.0001 |
| cdac_drift, coarse trim voltage (ppm/K, schematic) | +-100 | -16.9 | -0.5 | -18.5 | -14.0 | -16.4 |
| dac_dnl, fine DAC's largest step error (LSB, schematic) | <= 0.5 | 0.019 | 0.023 | 0.028 | 0.040 | 0.009 |
| cmp_decide, decisions 0.5 mV about a zero and 1 mV about a 10 mV threshold (schematic) | 1 | 1 | 1 | 1 | 1 | 1 |
| power (mW) | <= 1.8 | 1.63 | | | | |
| model_agreement, model against transistors on one 30 mVp pulse (%) | <= 15 | 0.97 | 0.65 | 4.38 | 0.51 | 1.32 |
| nominal_s, S of the nominal squarer and integrator against the trim bench's unit of 28.83 mV (%) | +-0.5 | -0.009 | | | | |
| logic_bench, failed checks (1481 searches, 10182 checks) | 0 | 0 | | | | |
| logic_reset, unknown outputs after reset (RTL and gate level) | 0 | 0 | | | | |
| flow_setup / flow_hold, worst slack at slow and fast Liberty, 5% derate (ns) | >= 0 | 2.29 / 0.22 | | | | |
| flow_violations, routing, DRC and antenna | 0 | 0 | | | | |

That CI run took 29.2 minutes on 8 cores and 153 core-minutes of user and system time
(`/usr/bin/time -v`, empty HOME), against the 60 that CI is to take, so the bound is listed as
ci_time; 40% of it is the nine detect transients. No run took more than 7.1 minutes. The main
job, `make detect`, took 4.25 minutes on one core (commit 2d27774, the same detect bench). The
datasheet gives the time of every bench.

Mismatch, 30 fixed seeds (sqoff bench, extracted squarer): sigma of the offset before trim,
referred to the squarer output, is 92.9 S at tt, 101 S at ss, 81.8 S at ff, 95.6 S at sf and
89.7 S at fs (row sq_offset_sigma), and sigma of each sample's offset over the coarse stage's
reach on its side is 0.19 to 0.20 at every corner and at 1.62 V, ss, -40 and 85 C (rows
sq_offset_reach and sq_offset_reach_low_supply, limit 0.25). The coarse stage reaches about -550
to +460 S at tt. The error budget (`make budget`, model) gives 99 S by Pelgrom.

After trim (trim bench, extracted squarer, 30 seeds at 1.62 V, ss, -40 and 85 C, in the CI run
named above): every sample ends off both rails of both stages (coarse 42 to 89, fine 8 to 43),
with the output common mode within -4.0 to +9.3 mV and the gain at the final code from 6.2 to
11.0 dB. The DC residual after the half step is -0.480 to +0.512 fine steps, so one sample (21 at
-40 C, whose search ended 0.0017 step below zero and whose half-step unit is 0.513 of a mean
step) misses row trim_residual; it is listed, with the analysis that no sizing bounds the row.
These samples are new draws: the fine DAC's bits became one device each (m=N mult=N, the same
spread) to cut CI time, which moved the mismatch draws of the blocks after it. The fine DAC's DNL
over the same samples is 0.052 to 0.339 LSB at -40 C and 0.037 to 0.242 LSB at 85 C, every
sample monotonic (row dac_dnl_mismatch, limit 0.5, schematic). Detection with mismatch holds on
the three tt seeds (row detect_mismatch: pulse margins 14.4 to 16.9 mV, empty margins 11.7 to
14.3 mV) and with the coarse search forced 0.9 of a coarse step below zero at ss (row
detect_deep_residual: 20.6 and 13.9 mV). The row offset_trim comes from the Verilog-A model,
which runs the controller's search in d_cosim over each sample's offset, measured steps and a
noise record from the same sample's .noise run: mean and three sigma of the offset after trim is
232% of S at -40 C and 200% at 85 C against a limit of 25%. It is out of reach by analysis, and
signoff reports it so with its three records in `doc/attempts` (255 votes: 191% and 147%; the
noise halved: 104% and 108%).

A part trimmed at -40 C drifts by 0.044 S/K (sigma) and reads up to 13 S off at 85 C, so it needs
a new search (recal) after 1.2 K for the worst sample; read at 1.98 V, the same parts move by
-5.9 to +1.4 S/V, so recal must also follow a supply change of more than 23 mV (listed as
retrim_temperature and retrim_supply). These figures come from the trim samples of commit
6d46ea2 (`signoff sim signoff/jured.toml trim --corner ss`); the readings at the other
temperature and supply now run outside CI (`make trim_drift`).

The error budget (`make budget`, model, .noise estimate at tt from 1 kHz) puts the
window-weighted noise at 1.33 S against a 0.03 S target: a false flag in about 39% of empty
windows, and error rates of 1e-3 only at 86 mVp (88 mVp in `make records`, whose model record
counts 98 false flags in 300 empty frames and 107 misses in 300 frames of 30 mVp). It is listed in `signoff/pending` with three
recorded attempts. Crossings of the ranges (passives against transistors, ff at 1.62 V) are in
`doc/design_notes.md`; every row held there.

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
