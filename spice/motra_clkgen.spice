* MOTRA clock generator
.subckt motra_clkgen CLK s sb se seb l lb d db p pb a ab ac acb VDD VSS

* clock input
Xclock_in_p clock_b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xclock_in_n clock_b CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap0_drive_p tap0 clock_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xtap0_drive_n tap0 clock_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* delay taps
* Only rising tap edges clock the flip-flops, so only the long nMOS into its MIM
* load sets each step. The MIM also holds the slow node within the rails against
* the kick of the long gate.
Xtap1_slow_p tap1_slow tap0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tap1 about 0.8 ns after tap0 at tt, so p rises after s falls
Xtap1_slow_n tap1_slow tap0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap1_slow_cap tap1_slow VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xtap1_fast_p tap1 tap1_slow VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtap1_fast_n tap1 tap1_slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap2_slow_p tap2_slow tap1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tap2 about 0.4 ns after tap1 at tt, so p falls before a rises
Xtap2_slow_n tap2_slow tap1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap2_slow_cap tap2_slow VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* drives the counter and the a and d flip-flops
Xtap2_fast_p tap2 tap2_slow VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xtap2_fast_n tap2 tap2_slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* inverted clocks
Xtap0_invert_p tap0_b tap0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtap0_invert_n tap0_b tap0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap1_invert_p tap1_b tap1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtap1_invert_n tap1_b tap1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap2_invert_p tap2_b tap2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xtap2_invert_n tap2_b tap2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* quarter counter
* A twisted ring (00, 01, 11, 10) has all four states on its cycle, so it needs
* no reset. It clocks on tap2 with a and d, and every phase flip-flop samples
* the state left by the previous CLK edge.
Xcount0_master_p count0_master_up count1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcount0_master_n count0_master_down count1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcount0_master_clock_p count0_master tap2 count0_master_up VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcount0_master_clock_n count0_master tap2_b count0_master_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcount0_slave_p count0_slave_up count0_master VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcount0_slave_clock_p count0 tap2_b count0_slave_up VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcount0_slave_clock_n count0 tap2 count0_slave_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcount0_slave_n count0_slave_down count0_master VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcount1_master_p count1_master_up count0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcount1_master_n count1_master_down count0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcount1_master_clock_p count1_master tap2 count1_master_up VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcount1_master_clock_n count1_master tap2_b count1_master_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcount1_slave_p count1_slave_up count1_master VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcount1_slave_clock_p count1 tap2_b count1_slave_up VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcount1_slave_clock_n count1 tap2 count1_slave_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcount1_slave_n count1_slave_down count1_master VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcount0_invert_p count0_b count0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcount0_invert_n count0_b count0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcount1_invert_p count1_b count1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcount1_invert_n count1_b count1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Weak keepers pull the small dynamic counter outputs back to the rails after
* the slave's clock feedthrough, which otherwise held count1 0.45 V above VDD
* for half a cycle.
Xcount0_keep_p count0 count0_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcount0_keep_n count0 count0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcount1_keep_p count1 count1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcount1_keep_n count1 count1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase flip-flops
* Each phase is retimed by its own flip-flop, so both of its edges come from rising
* edges of one tap. The slave's data pMOS sets a's length to 6.25 ns within
* 20 ps at every corner. Its clock pMOS is half as wide, to limit the clock
* feedthrough onto the held output.
* l, quarters 2 and 3
Xl_master_p l_master_up count0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl_master_n l_master_down count0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl_master_clock_p l_master tap0 l_master_up VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl_master_clock_n l_master tap0_b l_master_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl_slave_p l_slave_up l_master VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xl_slave_clock_p l_q tap0_b l_slave_up VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xl_slave_clock_n l_q tap0 l_slave_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl_slave_n l_slave_down l_master VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* p, quarter 2
Xp_master_p1 p_master_up count1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp_master_p2 p_master_up count0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp_master_n1 p_master_down count1_b p_master_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp_master_n2 p_master_stack count0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp_master_clock_p p_master tap1 p_master_up VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp_master_clock_n p_master tap1_b p_master_down VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp_slave_p p_slave_up p_master VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xp_slave_clock_p p_q tap1_b p_slave_up VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xp_slave_clock_n p_q tap1 p_slave_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp_slave_n p_slave_down p_master VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a, quarter 3
Xa_master_p1 a_master_up count1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa_master_p2 a_master_up count0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa_master_n1 a_master_down count1 a_master_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa_master_n2 a_master_stack count0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa_master_clock_p a_master tap2 a_master_up VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa_master_clock_n a_master tap2_b a_master_down VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa_slave_p a_slave_up a_master VDD VDD sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xa_slave_clock_p a_q tap2_b a_slave_up VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xa_slave_clock_n a_q tap2 a_slave_down VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa_slave_n a_slave_down a_master VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* d, quarters 2 and 3
Xd_master_p d_master_up count0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xd_master_n d_master_down count0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd_master_clock_p d_master tap2 d_master_up VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xd_master_clock_n d_master tap2_b d_master_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd_slave_p d_slave_up d_master VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xd_slave_clock_p d_q tap2_b d_slave_up VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xd_slave_clock_n d_q tap2 d_slave_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd_slave_n d_slave_down d_master VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ac delay
* Four equal inverters delay both edges of a alike, so ac lasts as long as a.
* The last one is doubled for the driver behind it.
Xac_delay1_p ac_delay1 a_q VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xac_delay1_n ac_delay1 a_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xac_delay2_p ac_delay2 ac_delay1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xac_delay2_n ac_delay2 ac_delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xac_delay3_p ac_delay3 ac_delay2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xac_delay3_n ac_delay3 ac_delay2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xac_delay4_p ac_q ac_delay3 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.3 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xac_delay4_n ac_q ac_delay3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* s and se gating
* s falls one delay after l rises and rises one delay after ac falls. se is s
* cut short by l, so it falls on l's edge, ahead of s.
Xl_late_slow_p l_late_b l_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 0.3 ns at tt between the falls of se and s
Xl_late_slow_n l_late_b l_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl_late_slow_cap l_late_b VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xl_late_fast_p l_late l_late_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl_late_fast_n l_late l_late_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the long pMOS delays s's rise after ac's fall
Xac_late_slow_p ac_late_b ac_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xac_late_slow_n ac_late_b ac_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xac_late_fast_p ac_late ac_late_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xac_late_fast_n ac_late ac_late_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs_nor_p1 s_nor_stack ac_late VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs_nor_p2 s_q l_late s_nor_stack VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs_nor_n1 s_q ac_late VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs_nor_n2 s_q l_late VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xse_nor_p1 se_nor_stack s_inv VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xse_nor_p2 se_q l_q se_nor_stack VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xse_nor_n1 se_q s_inv VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xse_nor_n2 se_q l_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* drivers
* The always-on pass gate in the phase path matches the mid inverter of the
* complement path, so each phase and its complement switch within 30 ps.
* Outputs are 3/9 um for each 0.1 pF of load, about 155 ps edges at tt.
* s and sb
Xs_input_p s_inv s_q VDD VDD sky130_fd_pr__pfet_01v8 w=8.42 l=0.15 ad=2.4418 as=2.4418 pd=17.42 ps=17.42
Xs_input_n s_inv s_q VSS VSS sky130_fd_pr__nfet_01v8 w=2.81 l=0.15 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
Xs_pass_n s_pass VDD s_inv VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
Xs_pass_p s_pass VSS s_inv VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
Xs_output_p s s_pass VDD VDD sky130_fd_pr__pfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58
Xs_output_n s s_pass VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
Xs_mid_p s_mid s_inv VDD VDD sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58
Xs_mid_n s_mid s_inv VSS VSS sky130_fd_pr__nfet_01v8 w=1.57 l=0.15 ad=0.4553 as=0.4553 pd=3.72 ps=3.72
Xs_output_b_p sb s_mid VDD VDD sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58
Xs_output_b_n sb s_mid VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
* se and seb
Xse_input_p se_inv se_q VDD VDD sky130_fd_pr__pfet_01v8 w=3.71 l=0.15 ad=1.0759 as=1.0759 pd=8 ps=8
Xse_input_n se_inv se_q VSS VSS sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 ad=0.3596 as=0.3596 pd=3.06 ps=3.06
Xse_pass_n se_pass VDD se_inv VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
Xse_pass_p se_pass VSS se_inv VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
Xse_output_p se se_pass VDD VDD sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58
Xse_output_n se se_pass VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
Xse_mid_p se_mid se_inv VDD VDD sky130_fd_pr__pfet_01v8 w=2.83 l=0.15 ad=0.8207 as=0.8207 pd=6.24 ps=6.24
Xse_mid_n se_mid se_inv VSS VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
Xse_output_b_p seb se_mid VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
Xse_output_b_n seb se_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* l and lb
Xl_input_p l_inv l_q VDD VDD sky130_fd_pr__pfet_01v8 w=2.81 l=0.15 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
Xl_input_n l_inv l_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.94 l=0.15 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
Xl_pass_n l_pass VDD l_inv VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_pass_p l_pass VSS l_inv VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_output_p l l_pass VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
Xl_output_n l l_pass VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_mid_p l_mid l_inv VDD VDD sky130_fd_pr__pfet_01v8 w=2.83 l=0.15 ad=0.8207 as=0.8207 pd=6.24 ps=6.24
Xl_mid_n l_mid l_inv VSS VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
Xl_output_b_p lb l_mid VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
Xl_output_b_n lb l_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* d and db
* narrower input pMOS: d falls 5 to 45 ps after a
Xd_input_p d_inv d_q VDD VDD sky130_fd_pr__pfet_01v8 w=2.98 l=0.15 ad=0.8642 as=0.8642 pd=6.54 ps=6.54
Xd_input_n d_inv d_q VSS VSS sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
Xd_pass_n d_pass VDD d_inv VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xd_pass_p d_pass VSS d_inv VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xd_output_p d d_pass VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
Xd_output_n d d_pass VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xd_mid_p d_mid d_inv VDD VDD sky130_fd_pr__pfet_01v8 w=5.67 l=0.15 ad=1.6443 as=1.6443 pd=11.92 ps=11.92
Xd_mid_n d_mid d_inv VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xd_output_b_p db d_mid VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
Xd_output_b_n db d_mid VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* p and pb
Xp_input_p p_inv p_q VDD VDD sky130_fd_pr__pfet_01v8 w=2.81 l=0.15 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
Xp_input_n p_inv p_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.94 l=0.15 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
Xp_pass_n p_pass VDD p_inv VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp_pass_p p_pass VSS p_inv VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp_output_p p p_pass VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
Xp_output_n p p_pass VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp_mid_p p_mid p_inv VDD VDD sky130_fd_pr__pfet_01v8 w=2.83 l=0.15 ad=0.8207 as=0.8207 pd=6.24 ps=6.24
Xp_mid_n p_mid p_inv VSS VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
Xp_output_b_p pb p_mid VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
Xp_output_b_n pb p_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* a and ab
Xa_input_p a_inv a_q VDD VDD sky130_fd_pr__pfet_01v8 w=7.63 l=0.15 ad=2.2127 as=2.2127 pd=15.84 ps=15.84
Xa_input_n a_inv a_q VSS VSS sky130_fd_pr__nfet_01v8 w=2.54 l=0.15 ad=0.7366 as=0.7366 pd=5.66 ps=5.66
Xa_pass_n a_pass VDD a_inv VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xa_pass_p a_pass VSS a_inv VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xa_output_p a a_pass VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xa_output_n a a_pass VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xa_mid_p a_mid a_inv VDD VDD sky130_fd_pr__pfet_01v8 w=11.3 l=0.15 ad=3.277 as=3.277 pd=23.18 ps=23.18
Xa_mid_n a_mid a_inv VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xa_output_b_p ab a_mid VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xa_output_b_n ab a_mid VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ac and acb
Xac_input_p ac_inv ac_q VDD VDD sky130_fd_pr__pfet_01v8 w=7.63 l=0.15 ad=2.2127 as=2.2127 pd=15.84 ps=15.84
Xac_input_n ac_inv ac_q VSS VSS sky130_fd_pr__nfet_01v8 w=2.54 l=0.15 ad=0.7366 as=0.7366 pd=5.66 ps=5.66
Xac_pass_n ac_pass VDD ac_inv VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xac_pass_p ac_pass VSS ac_inv VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xac_output_p ac ac_pass VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xac_output_n ac ac_pass VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xac_mid_p ac_mid ac_inv VDD VDD sky130_fd_pr__pfet_01v8 w=11.3 l=0.15 ad=3.277 as=3.277 pd=23.18 ps=23.18
Xac_mid_n ac_mid ac_inv VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xac_output_b_p acb ac_mid VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xac_output_b_n acb ac_mid VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends motra_clkgen
