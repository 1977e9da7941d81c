* jured_sq: complementary squarer with its common-mode feedback
.subckt jured_sq in_p in_n out_p out_n vref vgn vgp vbn vbnc vbpc gln gpl vc vcs vdd vss
* The error amplifier's output (vc) and the slice gates (vcs) are separate ports, joined one level
* up, so that the drawn and extracted cell's common-mode loop can still be broken for its bench.
* gln and gpl are the copy loads' gate networks, where the coarse trim enters.
Xcore in_p in_n out_p out_n vcm vcs vgn vgp vbnc vbpc gln gpl vdd vss jured_sq_core
Xcmfb vcm vref vc vbn vdd vss jured_sq_cmfb
.ends jured_sq

.subckt jured_sq_core in_p in_n out_p out_n vcm vc vgn vgp vbnc vbpc gln gpl vdd vss

* input coupling and gate bias
* Each input network has the copy networks' 10 kohm, 4 pF and 4 pF of link, so that bias noise
* still reaches both outputs alike. The copy networks set the coarse trim's step and the
* controller's settling waits. Larger input capacitors load the source through their bottom
* plates: with 8 pF each input saw 0.42 pF (extracted) and the gain fell 1 dB at 5 GHz.
XCbnp in_p gnp sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF; each input sees 0.33 pF at 4 GHz extracted (sqgain, bound 0.5 pF)
XCbpp in_p gpp sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCbnn in_n gnn sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCbpn in_n gpn sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XRbnp vgn gnp vss sky130_fd_pr__res_high_po_0p35 l=10.25 $ 10 kohm, 40 ns with CB
XRbnn vgn gnn vss sky130_fd_pr__res_high_po_0p35 l=10.25
XRbpp vgp gpp vss sky130_fd_pr__res_high_po_0p35 l=10.25
XRbpn vgp gpn vss sky130_fd_pr__res_high_po_0p35 l=10.25

* gate links, so each side's RB noise reaches both outputs alike
XClp gnp gpp sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF
XCln gnn gpn sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* NMOS squaring pair into out_n
XMn1 dn gnp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=74 mult=74 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.3 uA/um, gm/ID 18.7, intrinsic fT 6.3 GHz (5.3 at ss), gate area against 1/f noise
XMn2 dn gnn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=74 mult=74 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnc out_n vbnc dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=44 mult=44 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same density as the replica cascode, L 0.5 for gm*ro near 60

* PMOS squaring pair into out_p
XMp1 dp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 m=25 mult=25 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ 2.6 uA/um, fT 5.5 GHz (5.2 at fs)
XMp2 dp gpn vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 m=25 mult=25 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
XMpc out_p vbpc dp vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 m=50 mult=50 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ L 0.3, since longer PMOS needs VSG above 1.2 V at ss

* Each output carries a copy of the other output's pair as its load, with the copy's gate network
* tied to ground instead of the input. Each bias node then drives both outputs alike, which turns
* its noise and error into common mode for the CMFB to remove.

* NMOS load on out_p, a copy of the NMOS pair
XMln dln gln vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=148 mult=148 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ both pair devices in one
XMlnc out_p vbnc dln vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=44 mult=44 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMnc

* PMOS load on out_n, a copy of the PMOS pair
XMlp dlp gpl vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 m=50 mult=50 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ both pair devices in one
XMlpc out_n vbpc dlp vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 m=50 mult=50 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XMpc

* load gate networks, two of each pair element in parallel
XRbln1 vgn gln vss sky130_fd_pr__res_high_po_0p35 l=20.5
XRbln2 vgn gln vss sky130_fd_pr__res_high_po_0p35 l=20.5
XRbpl1 vgp gpl vss sky130_fd_pr__res_high_po_0p35 l=20.5
XRbpl2 vgp gpl vss sky130_fd_pr__res_high_po_0p35 l=20.5
XCbln1 vss gln sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCbln2 vss gln sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCbpl1 vss gpl sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCbpl2 vss gpl sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCll1 gln gpl sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCll2 gln gpl sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* correction slices
* The PMOS side carries 38 uA more than the NMOS side at each output. Each slice sinks that
* difference, so it stays in range for replica errors smaller than 38 uA in either direction.
XMsp ssp vc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 38 uA, long for matching and low 1/f noise
XMspc out_p vbnc ssp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair cascode density
XMsn ssn vc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsnc out_n vbnc ssn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode sense and differential load
XR1 out_p vcm vss sky130_fd_pr__res_high_po_0p35 l=14.5 $ 14 kohm: K 52 V^-1 and tau 3.0 ns at tt extracted (sqgain), against 1.5 ns for an 8 ns window; gain within 0.7 dB of 4 GHz at 3 and 5 GHz
XR2 vcm out_n vss sky130_fd_pr__res_high_po_0p35 l=14.5
.ends jured_sq_core

.subckt jured_sq_cmfb vcm vref vc vbn vdd vss

* error amplifier
XMe1 ed vcm et vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.6 uA/um for gain, 8 um^2 so its offset stays a few mV
XMe2 vc vref et vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMe3 ed ed vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 3 um^2, the mirror's offset counts in full
XMe4 vc ed vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMet et vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 18 uA: vc slews 4.4 V/us into Cc, so the loop rings out of its start-up by 1.8 us

* compensation
XRz vc vz vss sky130_fd_pr__res_high_po_0p35 l=1 $ 2 kohm, zero near 20 MHz, near the 14 to 22 MHz crossover (cmfb bench, extracted)
XCc vz vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, dominant pole at the slice gates
.ends jured_sq_cmfb
