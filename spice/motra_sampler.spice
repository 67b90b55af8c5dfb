* motra_sampler: bottom-plate input gates and top-plate reset

.subckt motra_sampler VINP VINN BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPP7 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6 BPN7 XNP XPP XNN XPN VBN VBP s sb se seb VDD VSS

* gate drivers
XbootP VINP gateP s sb VDD VSS VSS motra_bootstrap
XbootN VINN gateN s sb VDD VSS VSS motra_bootstrap


* P side input gates
* widths follow unit capacitance: 11 um (about 80 ohm) for the 18 cu unit 6,
* 7.1 um for the 11.6 cu unit 7, 1.22 um for each 2 cu code unit
XMnP0 BPP0 gateP VINP VSS sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMpP0 BPP0 sb VINP VDD sky130_fd_pr__pfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMnP1 BPP1 gateP VINP VSS sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMpP1 BPP1 sb VINP VDD sky130_fd_pr__pfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMnP2 BPP2 gateP VINP VSS sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMpP2 BPP2 sb VINP VDD sky130_fd_pr__pfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMnP3 BPP3 gateP VINP VSS sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMpP3 BPP3 sb VINP VDD sky130_fd_pr__pfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMnP4 BPP4 gateP VINP VSS sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMpP4 BPP4 sb VINP VDD sky130_fd_pr__pfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMnP5 BPP5 gateP VINP VSS sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMpP5 BPP5 sb VINP VDD sky130_fd_pr__pfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMnP6 BPP6 gateP VINP VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpP6 BPP6 sb VINP VDD sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMnP7 BPP7 gateP VINP VSS sky130_fd_pr__nfet_01v8 w=7.1 l=0.15 ad=2.059 as=2.059 pd=14.78 ps=14.78
XMpP7 BPP7 sb VINP VDD sky130_fd_pr__pfet_01v8 w=7.1 l=0.15 ad=2.059 as=2.059 pd=14.78 ps=14.78

* N side input gates
* widths follow unit capacitance: 11 um (about 80 ohm) for the 18 cu unit 6,
* 7.1 um for the 11.6 cu unit 7, 1.22 um for each 2 cu code unit
XMnN0 BPN0 gateN VINN VSS sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMpN0 BPN0 sb VINN VDD sky130_fd_pr__pfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMnN1 BPN1 gateN VINN VSS sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMpN1 BPN1 sb VINN VDD sky130_fd_pr__pfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMnN2 BPN2 gateN VINN VSS sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMpN2 BPN2 sb VINN VDD sky130_fd_pr__pfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMnN3 BPN3 gateN VINN VSS sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMpN3 BPN3 sb VINN VDD sky130_fd_pr__pfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMnN4 BPN4 gateN VINN VSS sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMpN4 BPN4 sb VINN VDD sky130_fd_pr__pfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMnN5 BPN5 gateN VINN VSS sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMpN5 BPN5 sb VINN VDD sky130_fd_pr__pfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMnN6 BPN6 gateN VINN VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpN6 BPN6 sb VINN VDD sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMnN7 BPN7 gateN VINN VSS sky130_fd_pr__nfet_01v8 w=7.1 l=0.15 ad=2.059 as=2.059 pd=14.78 ps=14.78
XMpN7 BPN7 sb VINN VDD sky130_fd_pr__pfet_01v8 w=7.1 l=0.15 ad=2.059 as=2.059 pd=14.78 ps=14.78

* top-plate reset
* VBN and VBP sit near 0.7 V and 0.3 V, low enough for a plain nMOS on se: at
* ss_cold 24 um keeps about 100 ohm. A bootstrap here would draw its boost
* capacitor's bottom-plate charge from the replicas every cycle.
XMresetNP XNP se VBN VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMresetNN XNN se VBN VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMresetPP XPP se VBP VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMresetPN XPN se VBP VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* wire estimate
CwireINP VINP VSS 20f
* wire estimate
CwireINN VINN VSS 20f
* wire estimate
CwireGP gateP VSS 10f
* wire estimate
CwireGN gateN VSS 10f
.ends motra_sampler
