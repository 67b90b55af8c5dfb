* MOTRA PTAT bias for the amplifier replicas

.subckt motra_bias IBN IBP VDD VSS

* core, branch A: pMOS diode, nMOS mirror
* pMOS unit, about 1 uA in moderate inversion
* Its size against the branch B devices sets the slope over temperature.
Xcore_pa pa VP VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=2.5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
* cascodes, wide and short for a low Vgs at 1 uA
Xcore_pca VP VPC pa VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcore_nca VP VNC na VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nMOS unit: small gates keep the core's slow mode near 75 ns
Xcore_na na VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* core, branch B: four pMOS on the resistor, nMOS diode
* about 105 kohm, 0.1 V at 1 uA
Xres_1 VDD res_1 VSS sky130_fd_pr__res_high_po w=0.69 l=35.7
Xres_2 res_1 res_2 VSS sky130_fd_pr__res_high_po w=0.69 l=35.7
Xres_3 res_2 res_3 VSS sky130_fd_pr__res_high_po w=0.69 l=35.7
Xres_4 res_3 res_4 VSS sky130_fd_pr__res_high_po w=0.69 l=35.7
Xres_5 res_4 res_5 VSS sky130_fd_pr__res_high_po w=0.69 l=35.7
Xres_6 res_5 rs VSS sky130_fd_pr__res_high_po w=0.69 l=35.7
* Wider and longer than the unit on purpose: their threshold falls faster with
* temperature than the unit's, which adds the slope that the poly's tempco
* takes away. They share a well tied to rs, so no body effect.
Xcore_pb1 pb VP rs rs sky130_fd_pr__pfet_01v8 w=2.9 l=3.9 ad=0.841 as=0.841 pd=6.38 ps=6.38
Xcore_pb2 pb VP rs rs sky130_fd_pr__pfet_01v8 w=2.9 l=3.9 ad=0.841 as=0.841 pd=6.38 ps=6.38
Xcore_pb3 pb VP rs rs sky130_fd_pr__pfet_01v8 w=2.9 l=3.9 ad=0.841 as=0.841 pd=6.38 ps=6.38
Xcore_pb4 pb VP rs rs sky130_fd_pr__pfet_01v8 w=2.9 l=3.9 ad=0.841 as=0.841 pd=6.38 ps=6.38
Xcore_pcb VN VPC pb VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcore_ncb VN VNC nb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcore_nb nb VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gates
* weak diodes: about 0.3 V across each nMOS and 0.5 V across each pMOS mirror
Xcasc_pn vnc_p VP VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=2.5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xcasc_pcn VNC VPC vnc_p VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcasc_nd VNC VNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcasc_np VPC VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcasc_pd VPC VPC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* relay for the IBN bank
* Copies the branch B current onto VPO so that the IBN units load VPO and not
* VP. Each unit on VP slows the core's settling by about 7 ns.
Xrelay_n relay_n VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrelay_nc VPO VNC relay_n VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrelay_pc VPO VPC relay_p VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrelay_p relay_p VPO VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=2.5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08

* start-up
* At power-up every cascode is off and VP rises with VDD. The MIM lifts kick
* with VDD, so kick_vp and kick_vpc pull VP and VPC down and the pMOS side
* drives VN and VNC. VN then clears kick, and the start-up draws no current.
* Ramps of 100 ns to 1 ms start at tt, ss_cold and ff_hot. On much slower ramps
* leakage can drain kick before the core starts.
* about 75 fF, so kick reaches about 0.8 VDD against its gate loads
Xkick_cap VDD kick sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* clears kick about 20 ns after VN passes 0.5 V
Xkick_clear kick VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak, to limit the overshoot
Xkick_vp VP kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkick_vpc VPC kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* IBN: thirteen 1 uA units, sourcing
* 13 against IBP's 24 uA keeps the ratio that centres OUT's common mode, at an
* overlap current that gives 4.00 near trim code 7 at tt
Xibn_p1 ibn_1 VPO VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=2.5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xibn_c1 IBN VPC ibn_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xibn_p2 ibn_2 VPO VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=2.5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xibn_c2 IBN VPC ibn_2 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xibn_p3 ibn_3 VPO VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=2.5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xibn_c3 IBN VPC ibn_3 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xibn_p4 ibn_4 VPO VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=2.5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xibn_c4 IBN VPC ibn_4 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xibn_p5 ibn_5 VPO VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=2.5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xibn_c5 IBN VPC ibn_5 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xibn_p6 ibn_6 VPO VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=2.5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xibn_c6 IBN VPC ibn_6 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xibn_p7 ibn_7 VPO VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=2.5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xibn_c7 IBN VPC ibn_7 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xibn_p8 ibn_8 VPO VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=2.5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xibn_c8 IBN VPC ibn_8 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xibn_p9 ibn_9 VPO VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=2.5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xibn_c9 IBN VPC ibn_9 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xibn_p10 ibn_10 VPO VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=2.5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xibn_c10 IBN VPC ibn_10 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xibn_p11 ibn_11 VPO VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=2.5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xibn_c11 IBN VPC ibn_11 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xibn_p12 ibn_12 VPO VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=2.5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xibn_c12 IBN VPC ibn_12 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xibn_p13 ibn_13 VPO VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=2.5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xibn_c13 IBN VPC ibn_13 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* IBP: six 4 uA units, sinking
* No cascode here: VBP sits near 0.3 V, below a cascode's compliance.
Xibp_n1 IBP VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xibp_n2 IBP VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xibp_n3 IBP VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xibp_n4 IBP VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xibp_n5 IBP VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xibp_n6 IBP VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimate
Cwire_VP VP VSS 5f
* wire estimate
Cwire_VN VN VSS 5f
* wire estimate
Cwire_VPO VPO VSS 5f
.ends motra_bias
