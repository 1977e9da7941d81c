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

![jured_sq layout](doc/jured_sq_layout.png)

The drawn squarer (layout/jured_sq.py, `make layout`; plot by `make layout_png`) passes Magic
DRC, KLayout DRC and netgen LVS in `signoff run signoff/jured_sq.toml`. Every bench in
`signoff/jured.toml` that contains the squarer simulates its extracted netlist, with Magic's
unit transistors merged into m=N devices and every extracted capacitor kept (`make extracted`).

## Results

Every figure below is from a schematic simulation (junction areas and estimated wire loads,
no layout yet) by `signoff sim signoff/jured.toml BENCH --corner C`, or from the error budget
(`make budget`, model), as marked. Corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C, high R and C),
ff (1.98 V, 85 C, low R and C), sf and fs (1.8 V, 27 C).

| row | limit | tt | ss | ff | sf | fs | source |
|---|---|---|---|---|---|---|---|
| detect (30 mVp flagged, empty windows quiet) | 1 | 1 | 1 | 1 | 1 | 1 | schematic, detect |
| S, integrated 30 mVp pulse (mV) | | 30.5 | 36.7 | 26.7 | 31.6 | 29.1 | schematic, detect |
| pulse margin over the 12 mV threshold (mV) | > 0 | 18.6 | 24.7 | 6.2 | 19.8 | 17.0 | schematic, detect |
| empty-window margin (mV) | > 0 | 11.9 | 11.9 | 20.4 | 11.8 | 12.0 | schematic, detect |
| trim end code (cal_rail 0 everywhere) | | 31 | 31 | 30 | 31 | 31 | schematic, detect |
| detect_20mv (stretch) | 1 | 1 | 1 | 0 | 1 | 1 | schematic, detect |
| sq_gain (dB) | >= 0 | 8.4 | 11.0 | 6.3 | 8.6 | 8.1 | schematic, sqgain |
| cmfb_pm (deg) | >= 45 | 71.8 | 67.3 | 75.3 | 73.2 | 71.5 | schematic, cmfb |
| cmfb_vcm (mV) | +-40 | 0.93 | 6.7 | -5.2 | 1.6 | 0.28 | schematic, cmfb |
| startup, common mode 2 us after the ramp starts (mV) | +-40 | 0.22 | 7.6 | -5.8 | 0.98 | -0.64 | schematic, startup |
| int_linearity (%) | <= 10 | 2.5 | 2.4 | 2.4 | 2.6 | 2.2 | schematic, integ |
| int_reset, residue after 10 ns (mV) | <= 3 | 0.0001 | 0.018 | 0.0001 | 0.0001 | 0.0001 | schematic, integ |
| power (mW) | <= 1.8 | 1.38 | | | | | schematic, power |
| offset_trim, model_agreement, logic, flow | | pending | | | | | not built yet |

The squarer converts a 50 mVp tone with K = 52.7 V^-1 at tt, and its nominal DC offset is
5 uV (schematic, sqgain). The trim DAC's unit is 16.9 nA, its zero falls at code 31.0 and its DNL
is 0.02 LSB (schematic, dac bench at tt).

The error budget (`make budget`: model, from the gm/ID tables of `make tables` and a .noise run
at tt) puts sigma of the squarer's offset before trim at 71 S against a DAC range of about
+-8.7 S, so most mismatched parts would end the search at a rail. It puts the window-weighted
noise of bias, squarer and loaded integrator (.noise estimate at tt, from 1 kHz) at 1.35 S
against a 0.03 S target, which means a false flag in about 39% of empty windows. Both are open
and listed in `signoff/pending`.

## Running it

The project needs ngspice 45 with XSPICE and Icarus support, Icarus Verilog, Yosys, the SKY130
PDK under `PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the sign-off command
`signoff`, which judges every row against the locked limits. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

The main job, the detect bench at the typical corner (builds the controller and the pulse stimulus
first):

    make detect

The tests: Python packages, the main job on the fresh clone, build, pytest, the error budget,
`signoff run` on every configuration in `signoff/`, and the pending list:

    bash .ci/run

Rows not met yet, and parts of the specification not built yet, are listed with their reasons
in `signoff/pending`. The error budget is `make budget`; design failures and their fixes are in
`doc/design_notes.md`, and the review of the plan is in `doc/design_review.rst`.
