* motra_subdac: split MIM array and its reference switches

.subckt motra_subdac BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPP7 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6 BPN7 XNP XPP XNN XPN Q1 Q2 Q3 Q4 Q5 Q6 F1 F2 F3 F4 F5 F6 TM d db VRDP VRDN VDD VSS

* P side array, cu = 48.1 fF, 20.8 cu on each top plate
XCnP0 BPP0 XNP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnP1 BPP1 XNP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnP2 BPP2 XNP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnP3 BPP3 XNP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnP4 BPP4 XNP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnP5 BPP5 XNP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnP6_0 BPP6 XNP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnP6_1 BPP6 XNP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnP6_2 BPP6 XNP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnP6_3 BPP6 XNP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnP6_4 BPP6 XNP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnP6_5 BPP6 XNP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnP6_6 BPP6 XNP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnP6_7 BPP6 XNP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnP6_8 BPP6 XNP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnP7_0 BPP7 XNP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnP7_1 BPP7 XNP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnP7_2 BPP7 XNP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnP7_3 BPP7 XNP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnP7_4 BPP7 XNP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
* 0.8 cu, completes the 5.8 cu of unit 7
XCnP7_5 BPP7 XNP sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCpP0 BPP0 XPP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpP1 BPP1 XPP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpP2 BPP2 XPP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpP3 BPP3 XPP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpP4 BPP4 XPP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpP5 BPP5 XPP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpP6_0 BPP6 XPP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpP6_1 BPP6 XPP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpP6_2 BPP6 XPP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpP6_3 BPP6 XPP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpP6_4 BPP6 XPP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpP6_5 BPP6 XPP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpP6_6 BPP6 XPP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpP6_7 BPP6 XPP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpP6_8 BPP6 XPP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpP7_0 BPP7 XPP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpP7_1 BPP7 XPP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpP7_2 BPP7 XPP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpP7_3 BPP7 XPP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpP7_4 BPP7 XPP sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
* 0.8 cu, completes the 5.8 cu of unit 7
XCpP7_5 BPP7 XPP sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24

* N side array, cu = 48.1 fF, 20.8 cu on each top plate
XCnN0 BPN0 XNN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnN1 BPN1 XNN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnN2 BPN2 XNN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnN3 BPN3 XNN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnN4 BPN4 XNN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnN5 BPN5 XNN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnN6_0 BPN6 XNN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnN6_1 BPN6 XNN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnN6_2 BPN6 XNN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnN6_3 BPN6 XNN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnN6_4 BPN6 XNN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnN6_5 BPN6 XNN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnN6_6 BPN6 XNN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnN6_7 BPN6 XNN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnN6_8 BPN6 XNN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnN7_0 BPN7 XNN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnN7_1 BPN7 XNN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnN7_2 BPN7 XNN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnN7_3 BPN7 XNN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCnN7_4 BPN7 XNN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
* 0.8 cu, completes the 5.8 cu of unit 7
XCnN7_5 BPN7 XNN sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
XCpN0 BPN0 XPN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpN1 BPN1 XPN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpN2 BPN2 XPN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpN3 BPN3 XPN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpN4 BPN4 XPN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpN5 BPN5 XPN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpN6_0 BPN6 XPN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpN6_1 BPN6 XPN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpN6_2 BPN6 XPN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpN6_3 BPN6 XPN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpN6_4 BPN6 XPN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpN6_5 BPN6 XPN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpN6_6 BPN6 XPN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpN6_7 BPN6 XPN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpN6_8 BPN6 XPN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpN7_0 BPN7 XPN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpN7_1 BPN7 XPN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpN7_2 BPN7 XPN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpN7_3 BPN7 XPN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
XCpN7_4 BPN7 XPN sky130_fd_pr__cap_mim_m3_1 w=4.76 l=4.76
* 0.8 cu, completes the 5.8 cu of unit 7
XCpN7_5 BPN7 XPN sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24

* test-mode select, sel = TM ? F : Q
XMnTM TMb TM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpTM TMb TM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnSel1a1 selb1 TM Sel1s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnSel1b1 Sel1s1 F1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnSel1a2 selb1 TMb Sel1s2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnSel1b2 Sel1s2 Q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpSel1a1 Sel1m TM VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpSel1b1 Sel1m F1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpSel1a2 selb1 TMb Sel1m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpSel1b2 selb1 Q1 Sel1m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMnSel1 sel1 selb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpSel1 sel1 selb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnSel2a1 selb2 TM Sel2s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnSel2b1 Sel2s1 F2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnSel2a2 selb2 TMb Sel2s2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnSel2b2 Sel2s2 Q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpSel2a1 Sel2m TM VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpSel2b1 Sel2m F2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpSel2a2 selb2 TMb Sel2m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpSel2b2 selb2 Q2 Sel2m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMnSel2 sel2 selb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpSel2 sel2 selb2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnSel3a1 selb3 TM Sel3s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnSel3b1 Sel3s1 F3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnSel3a2 selb3 TMb Sel3s2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnSel3b2 Sel3s2 Q3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpSel3a1 Sel3m TM VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpSel3b1 Sel3m F3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpSel3a2 selb3 TMb Sel3m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpSel3b2 selb3 Q3 Sel3m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMnSel3 sel3 selb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpSel3 sel3 selb3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnSel4a1 selb4 TM Sel4s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnSel4b1 Sel4s1 F4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnSel4a2 selb4 TMb Sel4s2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnSel4b2 Sel4s2 Q4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpSel4a1 Sel4m TM VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpSel4b1 Sel4m F4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpSel4a2 selb4 TMb Sel4m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpSel4b2 selb4 Q4 Sel4m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMnSel4 sel4 selb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpSel4 sel4 selb4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnSel5a1 selb5 TM Sel5s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnSel5b1 Sel5s1 F5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnSel5a2 selb5 TMb Sel5s2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnSel5b2 Sel5s2 Q5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpSel5a1 Sel5m TM VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpSel5b1 Sel5m F5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpSel5a2 selb5 TMb Sel5m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpSel5b2 selb5 Q5 Sel5m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMnSel5 sel5 selb5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpSel5 sel5 selb5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnSel6a1 selb6 TM Sel6s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnSel6b1 Sel6s1 F6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnSel6a2 selb6 TMb Sel6s2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnSel6b2 Sel6s2 Q6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpSel6a1 Sel6m TM VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpSel6b1 Sel6m F6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpSel6a2 selb6 TMb Sel6m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpSel6b2 selb6 Q6 Sel6m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMnSel6 sel6 selb6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpSel6 sel6 selb6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* break-before-make drive of the code units
* Each pMOS gate waits for its nMOS gate to be low again, and each nMOS gate
* waits for its pMOS gate to be high, so a late comparator never shorts VRDP to VRDN.
XMnDnP0a xP0 d DnP0s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnDnP0b DnP0s1 selb1 DnP0s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnDnP0c DnP0s2 pgP0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpDnP0a xP0 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpDnP0b xP0 selb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpDnP0c xP0 pgP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnNgP0 ngP0 xP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpNgP0 ngP0 xP0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMnNgbP0 ngbP0 ngP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpNgbP0 ngbP0 ngP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnUpP0a pgP0 d UpP0s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnUpP0b UpP0s1 sel1 UpP0s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnUpP0c UpP0s2 ngbP0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpUpP0a pgP0 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpUpP0b pgP0 sel1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpUpP0c pgP0 ngbP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnDnP1a xP1 d DnP1s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnDnP1b DnP1s1 selb2 DnP1s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnDnP1c DnP1s2 pgP1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpDnP1a xP1 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpDnP1b xP1 selb2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpDnP1c xP1 pgP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnNgP1 ngP1 xP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpNgP1 ngP1 xP1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMnNgbP1 ngbP1 ngP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpNgbP1 ngbP1 ngP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnUpP1a pgP1 d UpP1s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnUpP1b UpP1s1 sel2 UpP1s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnUpP1c UpP1s2 ngbP1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpUpP1a pgP1 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpUpP1b pgP1 sel2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpUpP1c pgP1 ngbP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnDnP2a xP2 d DnP2s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnDnP2b DnP2s1 selb3 DnP2s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnDnP2c DnP2s2 pgP2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpDnP2a xP2 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpDnP2b xP2 selb3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpDnP2c xP2 pgP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnNgP2 ngP2 xP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpNgP2 ngP2 xP2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMnNgbP2 ngbP2 ngP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpNgbP2 ngbP2 ngP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnUpP2a pgP2 d UpP2s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnUpP2b UpP2s1 sel3 UpP2s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnUpP2c UpP2s2 ngbP2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpUpP2a pgP2 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpUpP2b pgP2 sel3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpUpP2c pgP2 ngbP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnDnP3a xP3 d DnP3s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnDnP3b DnP3s1 selb4 DnP3s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnDnP3c DnP3s2 pgP3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpDnP3a xP3 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpDnP3b xP3 selb4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpDnP3c xP3 pgP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnNgP3 ngP3 xP3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpNgP3 ngP3 xP3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMnNgbP3 ngbP3 ngP3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpNgbP3 ngbP3 ngP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnUpP3a pgP3 d UpP3s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnUpP3b UpP3s1 sel4 UpP3s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnUpP3c UpP3s2 ngbP3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpUpP3a pgP3 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpUpP3b pgP3 sel4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpUpP3c pgP3 ngbP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnDnP4a xP4 d DnP4s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnDnP4b DnP4s1 selb5 DnP4s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnDnP4c DnP4s2 pgP4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpDnP4a xP4 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpDnP4b xP4 selb5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpDnP4c xP4 pgP4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnNgP4 ngP4 xP4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpNgP4 ngP4 xP4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMnNgbP4 ngbP4 ngP4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpNgbP4 ngbP4 ngP4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnUpP4a pgP4 d UpP4s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnUpP4b UpP4s1 sel5 UpP4s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnUpP4c UpP4s2 ngbP4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpUpP4a pgP4 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpUpP4b pgP4 sel5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpUpP4c pgP4 ngbP4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnDnP5a xP5 d DnP5s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnDnP5b DnP5s1 selb6 DnP5s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnDnP5c DnP5s2 pgP5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpDnP5a xP5 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpDnP5b xP5 selb6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpDnP5c xP5 pgP5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnNgP5 ngP5 xP5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpNgP5 ngP5 xP5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMnNgbP5 ngbP5 ngP5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpNgbP5 ngbP5 ngP5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnUpP5a pgP5 d UpP5s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnUpP5b UpP5s1 sel6 UpP5s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnUpP5c UpP5s2 ngbP5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpUpP5a pgP5 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpUpP5b pgP5 sel6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpUpP5c pgP5 ngbP5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnDnN0a xN0 d DnN0s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnDnN0b DnN0s1 sel1 DnN0s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnDnN0c DnN0s2 pgN0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpDnN0a xN0 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpDnN0b xN0 sel1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpDnN0c xN0 pgN0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnNgN0 ngN0 xN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpNgN0 ngN0 xN0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMnNgbN0 ngbN0 ngN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpNgbN0 ngbN0 ngN0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnUpN0a pgN0 d UpN0s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnUpN0b UpN0s1 selb1 UpN0s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnUpN0c UpN0s2 ngbN0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpUpN0a pgN0 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpUpN0b pgN0 selb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpUpN0c pgN0 ngbN0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnDnN1a xN1 d DnN1s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnDnN1b DnN1s1 sel2 DnN1s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnDnN1c DnN1s2 pgN1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpDnN1a xN1 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpDnN1b xN1 sel2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpDnN1c xN1 pgN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnNgN1 ngN1 xN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpNgN1 ngN1 xN1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMnNgbN1 ngbN1 ngN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpNgbN1 ngbN1 ngN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnUpN1a pgN1 d UpN1s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnUpN1b UpN1s1 selb2 UpN1s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnUpN1c UpN1s2 ngbN1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpUpN1a pgN1 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpUpN1b pgN1 selb2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpUpN1c pgN1 ngbN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnDnN2a xN2 d DnN2s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnDnN2b DnN2s1 sel3 DnN2s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnDnN2c DnN2s2 pgN2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpDnN2a xN2 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpDnN2b xN2 sel3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpDnN2c xN2 pgN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnNgN2 ngN2 xN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpNgN2 ngN2 xN2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMnNgbN2 ngbN2 ngN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpNgbN2 ngbN2 ngN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnUpN2a pgN2 d UpN2s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnUpN2b UpN2s1 selb3 UpN2s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnUpN2c UpN2s2 ngbN2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpUpN2a pgN2 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpUpN2b pgN2 selb3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpUpN2c pgN2 ngbN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnDnN3a xN3 d DnN3s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnDnN3b DnN3s1 sel4 DnN3s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnDnN3c DnN3s2 pgN3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpDnN3a xN3 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpDnN3b xN3 sel4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpDnN3c xN3 pgN3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnNgN3 ngN3 xN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpNgN3 ngN3 xN3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMnNgbN3 ngbN3 ngN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpNgbN3 ngbN3 ngN3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnUpN3a pgN3 d UpN3s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnUpN3b UpN3s1 selb4 UpN3s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnUpN3c UpN3s2 ngbN3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpUpN3a pgN3 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpUpN3b pgN3 selb4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpUpN3c pgN3 ngbN3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnDnN4a xN4 d DnN4s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnDnN4b DnN4s1 sel5 DnN4s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnDnN4c DnN4s2 pgN4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpDnN4a xN4 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpDnN4b xN4 sel5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpDnN4c xN4 pgN4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnNgN4 ngN4 xN4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpNgN4 ngN4 xN4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMnNgbN4 ngbN4 ngN4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpNgbN4 ngbN4 ngN4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnUpN4a pgN4 d UpN4s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnUpN4b UpN4s1 selb5 UpN4s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnUpN4c UpN4s2 ngbN4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpUpN4a pgN4 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpUpN4b pgN4 selb5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpUpN4c pgN4 ngbN4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnDnN5a xN5 d DnN5s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnDnN5b DnN5s1 sel6 DnN5s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnDnN5c DnN5s2 pgN5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpDnN5a xN5 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpDnN5b xN5 sel6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpDnN5c xN5 pgN5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnNgN5 ngN5 xN5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpNgN5 ngN5 xN5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMnNgbN5 ngbN5 ngN5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpNgbN5 ngbN5 ngN5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnUpN5a pgN5 d UpN5s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnUpN5b UpN5s1 selb6 UpN5s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnUpN5c UpN5s2 ngbN5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpUpN5a pgN5 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpUpN5b pgN5 selb6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpUpN5c pgN5 ngbN5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sampling-only unit drivers
XMnDb1 dmid6 db VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpDb1 dmid6 db VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnDb2 pg6 dmid6 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpDb2 pg6 dmid6 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnD1 dmid7 d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpD1 dmid7 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnD2 ng7 dmid7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpD2 ng7 dmid7 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference switches
* code units: 4 um pMOS (about 1.3 kohm at 1.45 V) and 1 um nMOS (about 1 kohm
* at 0.15 V) settle 96 fF in well under 3.5 ns at ss_cold
XMupP0 BPP0 pgP0 VRDP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdnP0 BPP0 ngP0 VRDN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupP1 BPP1 pgP1 VRDP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdnP1 BPP1 ngP1 VRDN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupP2 BPP2 pgP2 VRDP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdnP2 BPP2 ngP2 VRDN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupP3 BPP3 pgP3 VRDP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdnP3 BPP3 ngP3 VRDN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupP4 BPP4 pgP4 VRDP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdnP4 BPP4 ngP4 VRDN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupP5 BPP5 pgP5 VRDP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdnP5 BPP5 ngP5 VRDN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupN0 BPN0 pgN0 VRDP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdnN0 BPN0 ngN0 VRDN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupN1 BPN1 pgN1 VRDP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdnN1 BPN1 ngN1 VRDN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupN2 BPN2 pgN2 VRDP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdnN2 BPN2 ngN2 VRDN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupN3 BPN3 pgN3 VRDP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdnN3 BPN3 ngN3 VRDN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupN4 BPN4 pgN4 VRDP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdnN4 BPN4 ngN4 VRDN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupN5 BPN5 pgN5 VRDP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdnN5 BPN5 ngN5 VRDN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit 6 to VRDP, 40 um pMOS (about 130 ohm) for 0.87 pF
* unit 7 to VRDN, 7 um nMOS (about 150 ohm) for 0.56 pF
XMupP6 BPP6 pg6 VRDP VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMdnP7 BPP7 ng7 VRDN VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMupN6 BPN6 pg6 VRDP VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMdnN7 BPN7 ng7 VRDN VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* wire estimate
CwireBPP0 BPP0 VSS 3f
* wire estimate
CwireBPP1 BPP1 VSS 3f
* wire estimate
CwireBPP2 BPP2 VSS 3f
* wire estimate
CwireBPP3 BPP3 VSS 3f
* wire estimate
CwireBPP4 BPP4 VSS 3f
* wire estimate
CwireBPP5 BPP5 VSS 3f
* wire estimate
CwireBPP6 BPP6 VSS 3f
* wire estimate
CwireBPP7 BPP7 VSS 3f
* wire estimate
CwireBPN0 BPN0 VSS 3f
* wire estimate
CwireBPN1 BPN1 VSS 3f
* wire estimate
CwireBPN2 BPN2 VSS 3f
* wire estimate
CwireBPN3 BPN3 VSS 3f
* wire estimate
CwireBPN4 BPN4 VSS 3f
* wire estimate
CwireBPN5 BPN5 VSS 3f
* wire estimate
CwireBPN6 BPN6 VSS 3f
* wire estimate
CwireBPN7 BPN7 VSS 3f
* wire estimate
CwireXNP XNP VSS 15f
* wire estimate
CwireXPP XPP VSS 15f
* wire estimate
CwireXNN XNN VSS 15f
* wire estimate
CwireXPN XPN VSS 15f
* wire estimate
CwireVRDP VRDP VSS 20f
* wire estimate
CwireVRDN VRDN VSS 20f
.ends motra_subdac
