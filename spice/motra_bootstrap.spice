* motra_bootstrap: constant-Vgs gate driver for an nMOS switch on IN

.subckt motra_bootstrap IN G ph phb VDD VSS OFF

* boost capacitor, about 1 pF, for a gate load up to 100 fF (Vgs near 0.9 VDD)
XCboost top bottom sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* clock doubler for the charge device gate
* Its node pump2 swings VDD to 2 VDD so the nMOS charge device reaches VDD on
* the boost capacitor without any gate seeing more than VDD.
XCpump1 pump1 ph sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCpump2 pump2 phb sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XMpump1 pump1 pump2 VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpump2 pump2 pump1 VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* charge to VDD while off
XMcharge top pump2 VDD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* kept weaker than Mfollow so the bottom plate stays on IN until G has fallen
* The second ground device waits for a slow copy of phb, so the bottom plate
* leaves IN before it is grounded; otherwise IN is shorted to OFF through
* Mfollow until G has fallen, which pulls a high-impedance IN such as OUT down.
XMground bottom phb ground_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMground_late ground_mid phb_late OFF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlate1_p phb_mid phb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlate1_n phb_mid phb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlate2_p phb_late phb_mid VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlate2_n phb_late phb_mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* boost onto the gate while on
* pass device: rises G through 100 fF in about 0.1 ns
XMpass G control top top sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* carries the bottom plate along with IN
XMfollow bottom G IN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds the bottom plate near IN at turn-on, when G is still low and the charge
* moving from top to G would otherwise pull the bottom plate below ground
XMassist bottom ph IN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMkick control ph bottom VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* small so that the release pull-up wins at turn-off
XMhold control G bottom VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrelease control ph VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* discharge to OFF while off
* The cascode on VDD keeps the discharge device within VDD when G sits at IN + VDD.
* OFF is VSS for most switches and VBN for an nMOSCAP gate's isolation, whose
* gate rises above VDD in a. The boost capacitor's bottom plate rests on OFF too,
* so no device gated by G conducts while G sits at VBN.
XMcascode G VDD discharge VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdischarge discharge phb OFF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimate
Cwire_top top VSS 5f
* wire estimate
Cwire_gate G VSS 5f
.ends motra_bootstrap
