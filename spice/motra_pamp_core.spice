* MOTRA parametric amplifier core: MOSCAP followers, CGSext trim array, Cdeg
.subckt motra_pamp_core GNP GPP GNN GPN DNP DPP DNN DPN SNP SPP SNN SPN CDNP CDPP CDNN CDPN
+ TS0 TS1 TS2 TS3 TS4 TSB0 TSB1 TSB2 TSB3 TSB4 TV0 TV1 TV2 TV3 TV4 GOP GON VBN VBP VDD VSS

* MOSCAP followers
* Side P drives OUTN through the switches a level up, side N drives OUTP.
* 16/2 holds about 10 uA at the end of a with 60 mV of overdrive, which with
* the p follower sets gm near 0.4 mS a side. L = 2 keeps the gate's overlap to
* its drain, whose step follows VDD, small against its channel.
Xmos_np DNP GNP SNP SNP sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmos_nn DNN GNN SNN SNN sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* twice the nMOS width for a like transconductance
Xmos_pp DPP GPP SPP SPP sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xmos_pn DPN GPN SPN SPN sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Cdeg supply capacitors
* 6 pF on the n side: with 2 pF the n follower that drives OUT up ran into
* triode against its sagging Cdeg, which compressed the residue and bent the
* trim. 2 pF on the p side, whose follower keeps 0.6 V or more across it.
XCdeg_np CDNP VSS sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
XCdeg_nn CDNN VSS sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
XCdeg_pp CDPP VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCdeg_pn CDPN VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* CGSext trim arrays
* Each unit is an anti-parallel MOSCAP pair between the gate and a node t,
* with bodies on the follower's source. In a, every t joins the source. While
* sampling, a set bit (TS) returns t to the source level, so the unit samples
* charge like its MOSCAP and raises the gain; a clear bit (TV) holds t at the
* gate's reset level, so the unit samples none. Each bit row stands for its
* 2^k unit pairs merged, drawn as 2^k fingers so that every finger keeps the
* unit's model bin. The clear switch stays outside the well, since VBN
* would forward-bias the well when the source rises in a.
* side P, nMOSCAP gate trim array
* bit 0: 1 unit pair
Xcgs_np0a tnp0 GNP tnp0 SNP sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcgs_np0b GNP tnp0 GNP SNP sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xset_np0 tnp0 TS0 SNP SNP sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclear_np0 tnp0 TV0 VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xamp_np0 tnp0 GON SNP SNP sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1: 2 unit pairs
Xcgs_np1a tnp1 GNP tnp1 SNP sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcgs_np1b GNP tnp1 GNP SNP sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xset_np1 tnp1 TS1 SNP SNP sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclear_np1 tnp1 TV1 VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xamp_np1 tnp1 GON SNP SNP sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2: 4 unit pairs
Xcgs_np2a tnp2 GNP tnp2 SNP sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xcgs_np2b GNP tnp2 GNP SNP sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xset_np2 tnp2 TS2 SNP SNP sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclear_np2 tnp2 TV2 VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xamp_np2 tnp2 GON SNP SNP sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 3: 8 unit pairs
Xcgs_np3a tnp3 GNP tnp3 SNP sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xcgs_np3b GNP tnp3 GNP SNP sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xset_np3 tnp3 TS3 SNP SNP sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xclear_np3 tnp3 TV3 VBN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xamp_np3 tnp3 GON SNP SNP sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bit 4: 16 unit pairs
Xcgs_np4a tnp4 GNP tnp4 SNP sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
Xcgs_np4b GNP tnp4 GNP SNP sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
Xset_np4 tnp4 TS4 SNP SNP sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xclear_np4 tnp4 TV4 VBN VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xamp_np4 tnp4 GON SNP SNP sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* side P, pMOSCAP gate trim array
* bit 0: 1 unit pair
Xcgs_pp0a tpp0 GPP tpp0 SPP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcgs_pp0b GPP tpp0 GPP SPP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xset_pp0 tpp0 TS0 SPP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xset_ppp0 tpp0 TSB0 SPP SPP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclear_pp0 tpp0 TV0 VBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xamp_pp0 tpp0 GON SPP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1: 2 unit pairs
Xcgs_pp1a tpp1 GPP tpp1 SPP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xcgs_pp1b GPP tpp1 GPP SPP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xset_pp1 tpp1 TS1 SPP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xset_ppp1 tpp1 TSB1 SPP SPP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclear_pp1 tpp1 TV1 VBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xamp_pp1 tpp1 GON SPP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2: 4 unit pairs
Xcgs_pp2a tpp2 GPP tpp2 SPP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=4 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xcgs_pp2b GPP tpp2 GPP SPP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=4 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xset_pp2 tpp2 TS2 SPP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xset_ppp2 tpp2 TSB2 SPP SPP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclear_pp2 tpp2 TV2 VBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xamp_pp2 tpp2 GON SPP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 3: 8 unit pairs
Xcgs_pp3a tpp3 GPP tpp3 SPP sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=8 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
Xcgs_pp3b GPP tpp3 GPP SPP sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=8 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
Xset_pp3 tpp3 TS3 SPP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xset_ppp3 tpp3 TSB3 SPP SPP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xclear_pp3 tpp3 TV3 VBP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xamp_pp3 tpp3 GON SPP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bit 4: 16 unit pairs
Xcgs_pp4a tpp4 GPP tpp4 SPP sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=16 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
Xcgs_pp4b GPP tpp4 GPP SPP sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=16 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
Xset_pp4 tpp4 TS4 SPP VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xset_ppp4 tpp4 TSB4 SPP SPP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xclear_pp4 tpp4 TV4 VBP VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xamp_pp4 tpp4 GON SPP VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* side N, nMOSCAP gate trim array
* bit 0: 1 unit pair
Xcgs_nn0a tnn0 GNN tnn0 SNN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcgs_nn0b GNN tnn0 GNN SNN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xset_nn0 tnn0 TS0 SNN SNN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclear_nn0 tnn0 TV0 VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xamp_nn0 tnn0 GOP SNN SNN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1: 2 unit pairs
Xcgs_nn1a tnn1 GNN tnn1 SNN sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcgs_nn1b GNN tnn1 GNN SNN sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xset_nn1 tnn1 TS1 SNN SNN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclear_nn1 tnn1 TV1 VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xamp_nn1 tnn1 GOP SNN SNN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2: 4 unit pairs
Xcgs_nn2a tnn2 GNN tnn2 SNN sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xcgs_nn2b GNN tnn2 GNN SNN sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xset_nn2 tnn2 TS2 SNN SNN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclear_nn2 tnn2 TV2 VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xamp_nn2 tnn2 GOP SNN SNN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 3: 8 unit pairs
Xcgs_nn3a tnn3 GNN tnn3 SNN sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xcgs_nn3b GNN tnn3 GNN SNN sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xset_nn3 tnn3 TS3 SNN SNN sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xclear_nn3 tnn3 TV3 VBN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xamp_nn3 tnn3 GOP SNN SNN sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bit 4: 16 unit pairs
Xcgs_nn4a tnn4 GNN tnn4 SNN sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
Xcgs_nn4b GNN tnn4 GNN SNN sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
Xset_nn4 tnn4 TS4 SNN SNN sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xclear_nn4 tnn4 TV4 VBN VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xamp_nn4 tnn4 GOP SNN SNN sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* side N, pMOSCAP gate trim array
* bit 0: 1 unit pair
Xcgs_pn0a tpn0 GPN tpn0 SPN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcgs_pn0b GPN tpn0 GPN SPN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xset_pn0 tpn0 TS0 SPN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xset_ppn0 tpn0 TSB0 SPN SPN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclear_pn0 tpn0 TV0 VBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xamp_pn0 tpn0 GOP SPN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1: 2 unit pairs
Xcgs_pn1a tpn1 GPN tpn1 SPN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xcgs_pn1b GPN tpn1 GPN SPN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xset_pn1 tpn1 TS1 SPN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xset_ppn1 tpn1 TSB1 SPN SPN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclear_pn1 tpn1 TV1 VBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xamp_pn1 tpn1 GOP SPN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2: 4 unit pairs
Xcgs_pn2a tpn2 GPN tpn2 SPN sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=4 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xcgs_pn2b GPN tpn2 GPN SPN sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=4 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xset_pn2 tpn2 TS2 SPN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xset_ppn2 tpn2 TSB2 SPN SPN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclear_pn2 tpn2 TV2 VBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xamp_pn2 tpn2 GOP SPN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 3: 8 unit pairs
Xcgs_pn3a tpn3 GPN tpn3 SPN sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=8 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
Xcgs_pn3b GPN tpn3 GPN SPN sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=8 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
Xset_pn3 tpn3 TS3 SPN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xset_ppn3 tpn3 TSB3 SPN SPN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xclear_pn3 tpn3 TV3 VBP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xamp_pn3 tpn3 GOP SPN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bit 4: 16 unit pairs
Xcgs_pn4a tpn4 GPN tpn4 SPN sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=16 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
Xcgs_pn4b GPN tpn4 GPN SPN sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=16 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
Xset_pn4 tpn4 TS4 SPN VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xset_ppn4 tpn4 TSB4 SPN SPN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xclear_pn4 tpn4 TV4 VBP VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xamp_pn4 tpn4 GOP SPN VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends motra_pamp_core
