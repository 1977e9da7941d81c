* jured_bias: replica bias for the complementary squarer
.subckt jured_bias ibias vgn vgp vbn vbnc vbpc vbi vbd vcs vdd vss
* vcs is the squarer's slice gate node, which the centring loop below reads.

* reference diode, also the integrator's tail reference
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the integrator mirrors this exact diode
XRvbi ibias vbi vss sky130_fd_pr__res_high_po_0p35 l=20.5 $ 20 kohm
XCvbi vbi vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, 10 ns with the resistor

* NMOS mirror outputs
XMnpr pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4.4 uA into the PMOS reference
XMngp vgp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six PMOS unit currents, 28 uA
XMncp vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2.2 uA

* PMOS mirror outputs
XMppr pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpgn vgn pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 26.6 uA: the NMOS replica's 25.7 uA and XMst's 0.8 uA at tt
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
* no filter here. They also charge the 16 pF of gate network on each of vgn and vgp after a supply
* ramp. Replica and reference-mirror mismatch still sets the ratio of the NMOS to the PMOS side's
* current, which the slices absorb and the centring loop below takes up. The replicas carry the
* current of 20 and 6 pair units, 53 uA in all; with twice as many (0.10 mW more) the difference
* had 17 uA sigma at each output at tt, about half of it the replicas (design notes, the
* squarer's common-mode loop). Fewer units slowed vgp after the ramp: with a third, the common
* mode still rang at 2 us after it at fs (120 mV, start-up row).
XMrnc vgn vbnc srn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same density as the core cascode
XMrn srn vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=20 mult=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the pair's 1.3 uA/um
XMrp srp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 m=6 mult=6 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
XMrpc vgp vbpc srp vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 m=6 mult=6 ad=0.725 as=0.725 pd=5.58 ps=5.58

* slice centring loop
* A slow loop holds the slices at their design current against mismatch that starves them: XMsk
* copies one slice unit on the slice gate node vcs, and the difference between its current and
* XMpk's reference charges CK. The node vk sets XMst, which takes current from the NMOS replica, so
* the NMOS side follows the PMOS side less the slices' 38 uA. XMst takes 0.8 uA at tt and up to
* 14 uA at ss, -40 C with vk at 1.3 V, so the NMOS side can fall by over half but rise by only 3%:
* a part whose NMOS side is already low keeps slices with more current than their design, which
* only adds loop gain, and at a supply ramp CK starts empty with the slices near their design
* current. Unity gain near 0.07 MHz (7.4 NMOS units per replica unit, a tenth for the copy, gm of
* XMst 9 uS, CK), far under the common-mode loop's mid-band dip near 1.5 MHz, so the fast loop
* sees it as DC. The loop's own errors (XMsk against the slices, XMpk and pref) move only the
* slices' current; its noise reaches vgn, which drives both outputs alike.
XMpk vk pref vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ 4.0 uA at tt, one slice unit's design current at pref's density
XMskc vk vbnc sk vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as a slice cascode unit, so XMsk has the slices' VDS
XMsk sk vcs vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one slice unit
XCk vk vss sky130_fd_pr__cap_mim_m3_1 w=90 l=90 $ 16 pF; 4 pF with a stronger XMst left the mid-band phase 37 degrees under -180
XMst vgn vk vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so its range ends near 14 uA at ss and its gm stays low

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
