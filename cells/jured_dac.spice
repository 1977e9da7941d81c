* jured_dac: 6-bit offset-binary current-steering trim DAC at the squarer outputs
.subckt jured_dac t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 h hb out_p out_n vbd vdd vss

* 1 uA down to 85 nA
XMD01 vp vbd xd1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies of the vbd diode, ten in series
XMD02 xd1 vbd xd2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD03 xd2 vbd xd3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD04 xd3 vbd xd4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD05 xd4 vbd xd5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD06 xd5 vbd xd6 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD07 xd6 vbd xd7 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD08 xd7 vbd xd8 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD09 xd8 vbd xd9 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD10 xd9 vbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS turnaround
XMP1 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long and wide to keep the unit current spread low
XMP2 vbu vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 vcas vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate
XMK1 vcas vcas xk1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong inversion, so the unit drains sit near 0.27 V
XMK2 xk1 vcas xk2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK3 xk2 vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference diode, 5 units under a bit-5 cascode density
XMRC vbu vcas xr vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR xr vbu vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 85 nA / 5 = 17 nA a unit

* bit 5
* The units of a bit are one device with m=N mult=N. The kit then draws one mismatch of sigma
* over sqrt(N) for the bit, which is what N separate units add up to, in one device evaluation.
XMU5 x5 vbu vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, area for matching
XMC5 d5 vcas x5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ L of 2 um or more, since shorter cascodes drop the unit drains
XMS5N out_n t5 d5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it loads the outputs
XMS5P out_p tb5 d5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 4
XMU4 x4 vbu vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4 d4 vcas x4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS4N out_n t4 d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4P out_p tb4 d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3
XMU3 x3 vbu vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3 d3 vcas x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same density as bit 5
XMS3N out_n t3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3P out_p tb3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
XMU2 x2 vbu vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 d2 vcas x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bits below 3 scale by length
XMS2N out_n t2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2P out_p tb2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
XMU1 x1 vbu vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1 d1 vcas x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1N out_n t1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1P out_p tb1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 0
XMU0 x0 vbu vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC0 d0 vcas x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS0N out_n t0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS0P out_p tb0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fixed unit on out_n, so that code 31 is zero
XMUF xf vbu vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCF out_n vcas xf vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* half-step unit
* One unit on out_n is half a step, because a step moves a unit from one output to the other.
* After the search it moves the residual from [-1, 0) steps to [-1/2, 1/2); during the search it
* runs into vdd, so the unit's current and cascode stay settled.
XMUH xh vbu vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, the same device as the steered ones
XMCH dh vcas xh vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSHN out_n h dh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSHD vdd hb dh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
CW_OUT_P out_p vss 2f $ short run to the squarer
CW_OUT_N out_n vss 2f
CW_VBU vbu vss 10f $ gate line along 85 units
CW_VCAS vcas vss 5f $ eight cascode gates
CW_VBD vbd vss 5f $ route from jured_bias
CW_VP vp vss 2f
CW_D5 d5 vss 1f $ wide bits only
CW_D4 d4 vss 1f
CW_D3 d3 vss 1f
.ends
