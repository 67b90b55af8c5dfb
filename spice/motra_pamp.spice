* MOTRA class-AB MOS parametric residue amplifier
.subckt motra_pamp XNP XPP XNN XPN OUTP OUTN s sb d db p pb a ab ac acb TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VCMO VRDP VBN VBP VDD VSS

Xcore gnp gpp gnn gpn dnp dpp dnn dpn snp spp snn spn cdnp cdpp cdnn cdpn
+ ts0 ts1 ts2 ts3 ts4 tsb0 tsb1 tsb2 tsb3 tsb4 tv0 tv1 tv2 tv3 tv4 gop gon VBN VBP VDD VSS motra_pamp_core

* well junction estimate of the core
* The nMOSCAPs sit in a p-well over a deep n-well at VDD, each pMOSCAP in its
* own n-well on its source. Both junctions load the source, which is OUT in a.
* They are kept here because the drawn core can hold no ideal element.
Cwell_np snp VDD 30f
Cwell_nn snn VDD 30f
Cwell_pp spp VSS 35f
Cwell_pn spn VSS 35f

* gate isolation phase
* The gates stay isolated from a's rise until ac has fallen, so the next stage
* has taken its sample before a gate rejoins its top plate.
Xiso_nor_pa iso_mid a VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xiso_nor_pb iso ac iso_mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xiso_nor_na iso a VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xiso_nor_nb iso ac VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xiso_inv_p isob iso VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xiso_inv_n isob iso VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* rail phase
* The channels return to their rails only once the bootstrapped OUT switches
* have let go after ac falls, so OUT is never shorted to a rail. The long
* devices slow only that edge; the rails still let go before ac rises.
Xrail_inv1_p rail_mid iso VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xrail_inv1_n rail_mid iso VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrail_inv2_p rail rail_mid VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrail_inv2_n rail rail_mid VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.88 ps=7.88
Xrail_inv3_p railb rail_mid2 VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.62 ps=14.62
Xrail_inv3_n railb rail_mid2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrail_inv4_p rail_mid2 rail_mid VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrail_inv4_n rail_mid2 rail_mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate isolation switches
* An n gate rejoins its top plate only after its channel is back on its rail,
* when it has returned near its sampled level. A p gate rejoins at a's fall:
* left floating while the next stage's switch and the OUT switches open, it
* follows OUT down below -0.3 V, and the isolation switch's junction then
* conducts and changes its charge by an amount that follows the residue.
* A plain nMOS alone: no pMOS or n-well may sit on a gate that rises above VDD
* or falls below ground. VBN near 0.7 V and VBP near 0.3 V leave VDD at least
* 0.9 V of gate drive at ss_cold. The n side's switches turn off to VBN, so
* their oxide sees at most the gate's rise above VBN.
Xiso_drv_p iso_gate_n railb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xiso_drv_n iso_gate_n railb VBN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 2 um: about 1 kohm at ss_cold onto a gate of about 0.3 pF
Xiso_np XNP iso_gate_n gnp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xiso_nn XNN iso_gate_n gnn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xiso_pp XPP ab gpp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xiso_pn XPN ab gpn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nMOSCAP channels at VSS while sampling
Xrail_dnp dnp rail VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrail_snp snp rail VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrail_dnn dnn rail VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrail_snn snn rail VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pMOSCAP channels at VRDP while sampling
* VRDP is fixed over VDD, so the p source's step into a does not follow the
* supply. At 1.45 V a plain pMOS conducts at every corner.
Xref_dpp dpp railb VRDP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xref_spp spp railb VRDP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xref_dpn dpn railb VRDP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xref_spn spn railb VRDP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* drains to Cdeg in ac
Xsupply_np dnp acb cdnp VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsupply_nn dnn acb cdnn VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsupply_pp dpp ac cdpp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsupply_pn dpn ac cdpn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sources to OUT in ac, crossed once
* OUT sits near VCMO, in the band where plain switches are open at ss_cold.
Xout_boot_n OUTN gon ac acb VDD VSS VSS motra_bootstrap
Xout_boot_p OUTP gop ac acb VDD VSS VSS motra_bootstrap
Xout_snp snp gon OUTN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xout_spp spp gon OUTN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xout_snn snn gop OUTP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xout_spn spn gop OUTP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Cdeg recharged in s
Xrecharge_np cdnp sb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrecharge_nn cdnn sb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrecharge_pp cdpp s VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrecharge_pn cdpn s VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUT and the next stage's capacitor pre-charged to VCMO in p
Xpre_boot VCMO pre_gate p pb VDD VSS VSS motra_bootstrap
* about 150 ohm with its pMOS: 0.45 pF settles well within p
Xpre_n OUTN pre_gate VCMO VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpre_n_p OUTN pb VCMO VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpre_p OUTP pre_gate VCMO VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpre_p_p OUTP pb VCMO VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim lines
* ts holds a set bit's units at the source level while sampling, tv a clear
* bit's units at VBN and VBP; both follow the rail phase, so the units' nodes
* leave OUT's level before they meet VBN or VBP.
XtrimN0 TRIM0 tsb0 ts0 tv0 railb VDD VSS motra_pamp_trimbit
XtrimN1 TRIM1 tsb1 ts1 tv1 railb VDD VSS motra_pamp_trimbit
XtrimN2 TRIM2 tsb2 ts2 tv2 railb VDD VSS motra_pamp_trimbit
XtrimN3 TRIM3 tsb3 ts3 tv3 railb VDD VSS motra_pamp_trimbit
XtrimN4 TRIM4 tsb4 ts4 tv4 railb VDD VSS motra_pamp_trimbit

* bias replicas
* Copies of the MOSCAPs on PTAT currents set the gate reset levels; the n
* replica has half its follower's width/length ratio. The p replica's source is VRDP, where
* the pMOSCAP channel samples, so VBP tracks it and not VDD.
Xbias VBN VBP VDD VSS motra_bias
Xreplica_n VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* twice the pMOSCAP's width/length ratio at 32 uA: the p side's top plates and
* gates load VBP while sampling, and a stronger replica settles them within a
* few conversions
Xreplica_p VBP VBP VRDP VRDP sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
* 4 pF each: a top-plate reset moves them by well under 1 mV
XCbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XCbp VBP VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
.ends motra_pamp
