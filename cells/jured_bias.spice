* jured_bias: replica bias for the complementary squarer
.subckt jured_bias ibias vgn vgp vbn vbnc vbpc vbi vbd vcs vdd vss
* vcs is the squarer's slice gate node, which the centring loop below reads.

* reference diode, also the integrator's tail reference
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the integrator mirrors this exact diode
XRvbi ibias vbi vss sky130_fd_pr__res_high_po_0p35 l=20.5 $ 20 kohm
XCvbi vbi vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, 10 ns with the resistor

* NMOS mirror outputs
XMnpr pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4.4 uA into the PMOS reference
XMngp vgp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twelve PMOS unit currents
XMncp vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2.2 uA

* PMOS mirror outputs
XMppr pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpgn vgn pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=13 mult=13 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ thirteen units: twelve into the NMOS replica, about one to XMst
XMpcn vbnc pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8 uA
XMpbd vbd pref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.57 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ trimmed for 1.0 uA at tt
XMpbn vbn pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4.4 uA

* DAC reference diode
XMbd vbd vbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the DAC mirrors this exact diode

* CMFB tail reference
* It runs from pref rather than from a replica, so the error amplifier has its full current
* while the replicas are still charging the gate networks after a supply ramp.
XMbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so the tail stays saturated at 0.17 V VDS at ss

* cascode gates
* A unit cascode sits on a resistor, so the pairs get VDS = I*R near 0.3 V whatever the corner does to VGS.
XMcn vbnc vbnc scn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS cascode unit
XRcn scn vss vss sky130_fd_pr__res_high_po_0p35 l=141 $ 130 kohm
XRcp vdd scp vss sky130_fd_pr__res_high_po_0p35 l=160 $ 150 kohm, keeps the PMOS pair at 0.23 V VSD at ss
XMcp vbpc vbpc scp vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ PMOS cascode unit

* pair replicas
* The squarer's loads copy its pairs, so replica noise and error reach both outputs alike and need
* no filter here. They also charge the 16 pF of gate network on each of vgn and vgp quickly after
* a supply ramp. Replica and reference-mirror mismatch still sets the ratio of the NMOS to the
* PMOS side's current, which the slices must absorb: about 17 uA sigma at each output at tt, most
* of it XMrn, XMnpr, XMrp and XMppr (design notes, the squarer's common-mode loop), against the
* slices' 38 uA. The centring loop below takes it up.
XMrnc vgn vbnc srn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same density as the core cascode
XMrn srn vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=41 mult=41 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the pair's 1.3 uA/um
XMrp srp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 m=12 mult=12 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
XMrpc vgp vbpc srp vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 m=12 mult=12 ad=0.725 as=0.725 pd=5.58 ps=5.58

* slice centring loop
* A slow loop holds the slices at their design current whatever the mismatch: XMsk copies one
* slice unit on the slice gate node vcs, and the difference between its current and XMpk's
* reference charges CK. The node vk sets XMst, which takes current from the NMOS replica, so the
* NMOS side follows the PMOS side less the slices' 38 uA. Unity gain near 0.14 MHz, a tenth of
* the common-mode loop's mid-band dip and below the gate networks' 4 MHz, so the fast loop sees it
* as DC. At a supply ramp CK starts empty, XMst takes nothing and the NMOS side runs 9% above its
* design current: the slices then sink about 21 uA, still in range, until vk settles. XMst can
* take 0 to 30 uA at ss, -40 C, so the NMOS side may sit 9% above to over 40% below its design
* current; a part beyond the upper end leaves the slices more current, which only adds loop gain.
* The loop's own errors (XMsk against the slices, XMpk and pref) move only the slices' current;
* its noise reaches vgn, which drives both outputs alike.
XMpk vk pref vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ 3.8 uA, one slice unit's design current at pref's density
XMskc vk vbnc sk vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as a slice cascode unit, so XMsk has the slices' VDS
XMsk sk vcs vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one slice unit
XCk vk vss sky130_fd_pr__cap_mim_m3_1 w=90 l=90 $ 16 pF: unity gain 0.36*gm(XMst)/(2 pi CK), gm 40 uS; 4 pF left the mid-band phase 37 degrees under -180
XMst vgn vk vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4.6 uA nominal, 30 uA at ss, -40 C with vk at 1.3 V

* estimated wire loads
Cw1 vgn vss 5f
Cw2 vgp vss 5f
Cw3 vbn vss 5f
Cw4 vbnc vss 5f
Cw5 vbpc vss 5f
Cw6 vbi vss 5f
Cw7 vbd vss 5f
Cw8 vcs vss 5f
.ends jured_bias
