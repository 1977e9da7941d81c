* jured_cdac: coarse signed trim, opposite currents into the squarer's copy-load gate networks
.subckt jured_cdac c6 c5 c4 c3 c2 c1 c0 cb6 cb5 cb4 cb3 cb2 cb1 cb0 gln gpl vref vbn vdd vss

* reference current vref/2 over Rx
* Rx is res_high_po like the 10 kohm gate networks that turn these currents into gate voltage, so
* the trim voltage (I*RB = vref/2*RB/Rx) does not follow the resistor's temperature coefficient.
* The servo holds x with a source follower, so the 25 pF of unit gates on gp stay outside its loop.
XRd1 vref xr vss sky130_fd_pr__res_high_po_0p35 l=390 $ 0.33 Mohm each, 1.4 uA from vref
XRd2 xr vss vss sky130_fd_pr__res_high_po_0p35 l=390
XMbp pb vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4.4 uA, a copy of the vbn diode
XMpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMot ot pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ servo tail, 4.4 uA
XMo1 od xr ot vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS inputs, since xr and x sit at 0.45 V
XMo2 g x ot vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo3 od od vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo4 g od vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCg g vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, the loop's dominant pole near 10 MHz
XMf gp g x vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ deep weak inversion, so g stays under the OTA's reach at ss
XRx1 x rx vss sky130_fd_pr__res_high_po_0p35 l=340 $ two of 290 kohm, 0.58 Mohm for 0.77 uA at 0.45 V
XRx2 rx vss vss sky130_fd_pr__res_high_po_0p35 l=340
XMx xu gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 64 units, 0.77 uA
XCx gp gp xu vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the units' cascode, so the diode sees their drain voltage

* start-up
* The unit gates on gp follow vdd up during a supply ramp, and the follower alone would pull them
* down at 0.77 uA, which takes tens of microseconds. While the eight-unit sense XMsu1 carries less
* than XMsu2's 23 nA, sr stays low, the inverter raises su and XMsu5 pulls gp down at about 2 uA.
* It lets go at about a quarter of the unit current, and the diode XMx takes any overshoot back.
XMsu1 sr gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 96 nA when running, four times the pull-down
XMsu2 sr vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 23 nA on the vbn diode
XMsu3 su sr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsu4 su sr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsu5 gp su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 2 uA: gp comes down in about 10 us, slowly enough that no unit overshoots

* sink reference for the NMOS units
XMpn gnu gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 64 units, so gn charges its gates in about a microsecond
XCpn gn gp gnu vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnd gnd_u gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCnd gn gn gnd_u vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=64 mult=64 ad=1.16 as=1.16 pd=8.58 ps=8.58

* weighted units
* Each bit has a PMOS source and an NMOS sink of equal weight. A set bit sends the source into gpl
* and takes the sink from gln, which raises Vod; a clear bit swaps them. Either way one node gains
* what the other loses, so the trim stays differential and code 63.5 is zero. Units are long and
* at 12 nA, in weak inversion, so a 64-unit bit matches to about 1%.
* Each unit has a cascode on its own gate line. Without it a clear bit's sink on gpl and source on
* gln see their drains follow vdd, and in weak inversion a unit's current follows its drain: the
* nominal part moved by 11 S/V of Vod. The cascodes' W/L, 64 times the unit's for PMOS and 213
* times for NMOS, leaves each unit 0.08 V (NMOS, ss, -40 C) to 0.23 V across it.

XMP6 spu6 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP6 sp6 gp spu6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN6 snu6 gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN6 sn6 gn snu6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=64 mult=64 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP6S gpl cb6 sp6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP6C gln c6 sp6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN6S gln c6 sn6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN6C gpl cb6 sn6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMP5 spu5 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP5 sp5 gp spu5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN5 snu5 gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN5 sn5 gn snu5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP5S gpl cb5 sp5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP5C gln c5 sp5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN5S gln c5 sn5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN5C gpl cb5 sn5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMP4 spu4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP4 sp4 gp spu4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 snu4 gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN4 sn4 gn snu4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP4S gpl cb4 sp4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP4C gln c4 sp4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN4S gln c4 sn4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN4C gpl cb4 sn4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMP3 spu3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP3 sp3 gp spu3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 snu3 gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN3 sn3 gn snu3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP3S gpl cb3 sp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP3C gln c3 sp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN3S gln c3 sn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN3C gpl cb3 sn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMP2 spu2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP2 sp2 gp spu2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 snu2 gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN2 sn2 gn snu2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP2S gpl cb2 sp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP2C gln c2 sp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN2S gln c2 sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN2C gpl cb2 sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMP1 spu1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP1 sp1 gp spu1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 snu1 gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN1 sn1 gn snu1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP1S gpl cb1 sp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP1C gln c1 sp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN1S gln c1 sn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN1C gpl cb1 sn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMP0 spu0 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP0 sp0 gp spu0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN0 snu0 gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN0 sn0 gn snu0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP0S gpl cb0 sp0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP0C gln c0 sp0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN0S gln c0 sn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN0C gpl cb0 sn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
Cw1 gp vss 10f $ gate line along 127 source units
Cw2 gn vss 10f
Cw3 x vss 3f
Cw6 g vss 2f
Cw7 sr vss 1f
Cw4 gln vss 5f $ runs to the squarer
Cw5 gpl vss 5f
.ends jured_cdac
