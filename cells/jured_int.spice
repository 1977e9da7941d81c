* Jured integrate-and-dump
.subckt jured_int in_p in_n int intb rst rstb vref vbi o_p o_n pcm pcmg vdd vss
* The sense mirror's diode (pcm) and the load gates it drives (pcmg) are separate ports, joined
* one level up, so that the common-mode loop can be broken for its bench.

* bias from vbi
XMB1 pbias vbi vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA copy of vbi
XMP0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 tailbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the tail diode
XMP4 cascode_bias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
* Tails run at about 0.5 uA per square so that they stay saturated at 0.1 V, which is all the
* headroom left under the input pair at ss, 1.62 V, -40 C.
XMN0 tailbias tailbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN1 cascode_bias cascode_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.22 to 1.34 V over the corners

* degenerated input pair
XMT1 source_p tailbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 70 uA, the 8x peak needs about 50 uA
XMT2 source_n tailbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
XM1 drain_p in_p source_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm 1.3 mS, input 52 fF a side
XM2 drain_n in_n source_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XR1 source_p source_n vss sky130_fd_pr__res_high_po_1p41 l=13 $ 3.3 kohm, 60% of 2/Gm
XMK1 cascode_p cascode_bias drain_p vss sky130_fd_pr__nfet_01v8 w=30 l=0.3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ output resistance, leak tau over 0.8 us
XMK2 cascode_n cascode_bias drain_n vss sky130_fd_pr__nfet_01v8 w=30 l=0.3 ad=8.7 as=8.7 pd=60.58 ps=60.58

* loads, fixed part and CMFB part
XML1 load_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 44 uA of the 70 uA, long for output resistance
XML2 load_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMC1 load_p pcmg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ three times the CMFB sense current, 0 to 55 uA
XMC2 load_n pcmg vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* steering into the caps or the dump
XMS1 o_n int cascode_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2 o_p int cascode_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD1 vdd intb cascode_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 vdd intb cascode_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 o_p intb load_p vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMS4 o_n intb load_n vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* While int is low each load feeds the NMOS branch of its own output, so the load node stays
* near its integrating voltage and no common-mode step reaches the caps when int rises.
XMD3 cascode_n int load_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD4 cascode_p int load_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output common-mode sense
XMT3 cm_tail_p tailbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA a pair
XMT4 cm_tail_n tailbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA1 cm_sense o_p cm_tail_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion for loop gain
XMA2 pcm vref cm_tail_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMA3 cm_sense o_n cm_tail_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMA4 pcm vref cm_tail_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2 pcm pcm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3 cm_sense cm_sense vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMP2

* hold caps
XC1 o_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.81 pF, S = 23 mV with XR1
XC2 o_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* reset to vref
* Bulks go to vref (NMOS in its own deep-n-well p-well). With bulks at the rails both devices
* are off at 0.9 V at ss, 1.62 V, -40 C, and the reset stalls 0.1 V short on either side.
XMR1 o_p rst vref vref sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ tau 1 ns at ss, 1.62 V, -40 C
XMR2 o_p rstb vref vref sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ cancels the NMOS charge injection into vref
XMR3 o_n rst vref vref sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMR4 o_n rstb vref vref sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58

* estimated wire loads
C1 o_p vss 10f $ caps, reset gates, comparator and sense runs
C2 o_n vss 10f
C3 drain_p vss 5f $ short local runs
C4 drain_n vss 5f
C5 cascode_p vss 5f
C6 cascode_n vss 5f
C7 load_p vss 5f
C8 load_n vss 5f
C9 source_p vss 5f
C10 source_n vss 5f
C11 pcm vss 5f
C12 tailbias vss 5f
.ends
