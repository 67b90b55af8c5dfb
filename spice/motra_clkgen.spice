* MOTRA clock phase generator
.subckt motra_clkgen CLK s sb se seb l lb d db a ab p pb VDD VSS

* clock input
Xclock_in_p clock_b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xclock_in_n clock_b CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclock_buf_p clock clock_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xclock_buf_n clock clock_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tracking delay taps
* The 1.6 um pull-down holds s, se and p back after a and d have fallen, and
* the 0.6 um pull-up sets the gap between the falls of se and s.
Xlate1_p clock_late_b clock VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlate1_n clock_late_b clock VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlate2_p clock_late clock_late_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xlate2_n clock_late clock_late_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 1.2 um channel: s falls before d rises
Xlater_p clock_later_b clock_late VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlater_n clock_later_b clock_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* amplify delay
* About 230 kohm of res_high_po into 3 x 3 um of MIM delays a by about 4 ns. The RC delay
* grows at the slow corner, where the comparators need more time.
Xramp_drive_p ramp_in clock VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xramp_drive_n ramp_in clock VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xramp_res ramp_in ramp VSS sky130_fd_pr__res_high_po w=0.35 l=205
Xramp_cap ramp VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* 1 um channel limits the crowbar current on the slow ramp
Xramp_sense_p ramp_b ramp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xramp_sense_n ramp_b ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xramp_square_p ramp_late ramp_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xramp_square_n ramp_late ramp_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.55 um channels: p falls before a rises
Xramp_hold1_p ramp_hold ramp_late VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xramp_hold1_n ramp_hold ramp_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xramp_hold2_p ramp_later ramp_hold VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xramp_hold2_n ramp_later ramp_hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase logic
* Each gate also takes the complement output of the phase it must not overlap,
* so the order of the edges holds even where a delay tap runs fast.
Xs_gate_p1 s_logic clock_late VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs_gate_p2 s_logic ab VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs_gate_p3 s_logic db VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs_gate_n1 s_logic clock_late s_gate_stack1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xs_gate_n2 s_gate_stack1 ab s_gate_stack2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xs_gate_n3 s_gate_stack2 db VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xse_gate_p1 se_logic clock VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xse_gate_p2 se_logic clock_late VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xse_gate_p3 se_logic ab VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xse_gate_n1 se_logic clock se_gate_stack1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xse_gate_n2 se_gate_stack1 clock_late se_gate_stack2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xse_gate_n3 se_gate_stack2 ab VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xl_gate_p l_logic clock VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xl_gate_n l_logic clock VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xd_gate_p1 d_logic clock_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd_gate_p2 d_logic clock_later_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd_gate_p3 d_logic sb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd_gate_n1 d_logic clock_b d_gate_stack1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xd_gate_n2 d_gate_stack1 clock_later_b d_gate_stack2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xd_gate_n3 d_gate_stack2 sb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xa_gate_p1 a_logic clock_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa_gate_p2 a_logic ramp_later VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa_gate_p3 a_logic pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa_gate_n1 a_logic clock_b a_gate_stack1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xa_gate_n2 a_gate_stack1 ramp_later a_gate_stack2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xa_gate_n3 a_gate_stack2 pb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp_gate_p1 p_logic s_logic VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp_gate_p2 p_logic ramp_late VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp_gate_n1 p_logic s_logic p_gate_stack1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp_gate_n2 p_gate_stack1 ramp_late VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* s drivers
* pass gate of 0.5 um stands in for the split inverter, so sb and s switch together
Xs_pass_n s_logic VDD s_pass VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xs_pass_p s_logic VSS s_pass VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xs_mid_p s_mid s_pass VDD VDD sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
Xs_mid_n s_mid s_pass VSS VSS sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14
* 3.9/12.48 um: 0.15 pF on sb in about 160 ps
Xs_big_p sb s_mid VDD VDD sky130_fd_pr__pfet_01v8 w=12.48 l=0.15 ad=3.6192 as=3.6192 pd=25.54 ps=25.54
Xs_big_n sb s_mid VSS VSS sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
Xs_split_p s_split s_logic VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xs_split_n s_split s_logic VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs_splitmid_p s_splitmid s_split VDD VDD sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
Xs_splitmid_n s_splitmid s_split VSS VSS sky130_fd_pr__nfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
* 7.8/24.96 um: 0.3 pF on s in about 160 ps
Xs_splitbig_p s s_splitmid VDD VDD sky130_fd_pr__pfet_01v8 w=24.96 l=0.15 ad=7.2384 as=7.2384 pd=50.5 ps=50.5
Xs_splitbig_n s s_splitmid VSS VSS sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=16.18 ps=16.18

* se drivers
* pass gate of 0.45 um stands in for the split inverter, so seb and se switch together
Xse_pass_n se_logic VDD se_pass VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
Xse_pass_p se_logic VSS se_pass VDD sky130_fd_pr__pfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
Xse_mid_p se_mid se_pass VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xse_mid_n se_mid se_pass VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.3/4.16 um: 0.05 pF on seb in about 160 ps
Xse_big_p seb se_mid VDD VDD sky130_fd_pr__pfet_01v8 w=4.16 l=0.15 ad=1.2064 as=1.2064 pd=8.9 ps=8.9
Xse_big_n seb se_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xse_split_p se_split se_logic VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xse_split_n se_split se_logic VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xse_splitmid_p se_splitmid se_split VDD VDD sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
Xse_splitmid_n se_splitmid se_split VSS VSS sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14
* 3.9/12.48 um: 0.15 pF on se in about 160 ps
Xse_splitbig_p se se_splitmid VDD VDD sky130_fd_pr__pfet_01v8 w=12.48 l=0.15 ad=3.6192 as=3.6192 pd=25.54 ps=25.54
Xse_splitbig_n se se_splitmid VSS VSS sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38

* l drivers
* pass gate of 1 um stands in for the split inverter, so l and lb switch together
Xl_pass_n l_logic VDD l_pass VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl_pass_p l_logic VSS l_pass VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xl_mid_p l_mid l_pass VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xl_mid_n l_mid l_pass VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
* 2.6/8.32 um: 0.1 pF on l in about 160 ps
Xl_big_p l l_mid VDD VDD sky130_fd_pr__pfet_01v8 w=8.32 l=0.15 ad=2.4128 as=2.4128 pd=17.22 ps=17.22
Xl_big_n l l_mid VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
Xl_split_p l_split l_logic VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xl_split_n l_split l_logic VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl_splitmid_p l_splitmid l_split VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xl_splitmid_n l_splitmid l_split VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.3/4.16 um: 0.05 pF on lb in about 160 ps
Xl_splitbig_p lb l_splitmid VDD VDD sky130_fd_pr__pfet_01v8 w=4.16 l=0.15 ad=1.2064 as=1.2064 pd=8.9 ps=8.9
Xl_splitbig_n lb l_splitmid VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* d drivers
* pass gate of 0.7 um stands in for the split inverter, so db and d switch together
Xd_pass_n d_logic VDD d_pass VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
Xd_pass_p d_logic VSS d_pass VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xd_mid_p d_mid d_pass VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xd_mid_n d_mid d_pass VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
* 2.6/8.32 um: 0.1 pF on db in about 160 ps
Xd_big_p db d_mid VDD VDD sky130_fd_pr__pfet_01v8 w=8.32 l=0.15 ad=2.4128 as=2.4128 pd=17.22 ps=17.22
Xd_big_n db d_mid VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
Xd_split_p d_split d_logic VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xd_split_n d_split d_logic VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd_splitmid_p d_splitmid d_split VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xd_splitmid_n d_splitmid d_split VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
* 2.6/8.32 um: 0.1 pF on d in about 160 ps
Xd_splitbig_p d d_splitmid VDD VDD sky130_fd_pr__pfet_01v8 w=8.32 l=0.15 ad=2.4128 as=2.4128 pd=17.22 ps=17.22
Xd_splitbig_n d d_splitmid VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

* a drivers
* pass gate of 0.7 um stands in for the split inverter, so ab and a switch together
Xa_pass_n a_logic VDD a_pass VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
Xa_pass_p a_logic VSS a_pass VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xa_mid_p a_mid a_pass VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
Xa_mid_n a_mid a_pass VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
* 5.2/16.64 um: 0.2 pF on ab in about 160 ps
Xa_big_p ab a_mid VDD VDD sky130_fd_pr__pfet_01v8 w=16.64 l=0.15 ad=4.8256 as=4.8256 pd=33.86 ps=33.86
Xa_big_n ab a_mid VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xa_split_p a_split a_logic VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xa_split_n a_split a_logic VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa_splitmid_p a_splitmid a_split VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
Xa_splitmid_n a_splitmid a_split VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
* 5.2/16.64 um: 0.2 pF on a in about 160 ps
Xa_splitbig_p a a_splitmid VDD VDD sky130_fd_pr__pfet_01v8 w=16.64 l=0.15 ad=4.8256 as=4.8256 pd=33.86 ps=33.86
Xa_splitbig_n a a_splitmid VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98

* p drivers
* pass gate of 1 um stands in for the split inverter, so p and pb switch together
Xp_pass_n p_logic VDD p_pass VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp_pass_p p_logic VSS p_pass VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp_mid_p p_mid p_pass VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xp_mid_n p_mid p_pass VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
* 2.6/8.32 um: 0.1 pF on p in about 160 ps
Xp_big_p p p_mid VDD VDD sky130_fd_pr__pfet_01v8 w=8.32 l=0.15 ad=2.4128 as=2.4128 pd=17.22 ps=17.22
Xp_big_n p p_mid VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
Xp_split_p p_split p_logic VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xp_split_n p_split p_logic VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp_splitmid_p p_splitmid p_split VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xp_splitmid_n p_splitmid p_split VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.3/4.16 um: 0.05 pF on pb in about 160 ps
Xp_splitbig_p pb p_splitmid VDD VDD sky130_fd_pr__pfet_01v8 w=4.16 l=0.15 ad=1.2064 as=1.2064 pd=8.9 ps=8.9
Xp_splitbig_n pb p_splitmid VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* wire estimate
Cwire_clock clock VSS 5f
Cwire_clock_b clock_b VSS 5f
Cwire_clock_late clock_late VSS 3f
Cwire_ab ab VSS 3f
.ends motra_clkgen
