* MOTRA clock generator block bench

.param supply={vdd}
.param half={supply/2}
.param lo10={supply*0.1} hi90={supply*0.9}
.param period=6.25n
.param duty=0.5

* supply and 160 MHz clock
* The first rising CLK edge is at 0.5 ns, so the 43.5 ns start of every measure
* falls between edges, after all of the previous edge's phase edges.
Vsupply VDD 0 {supply}
Vclock clock_source 0 PULSE(0 {supply} 0.45n 100p 100p {duty*period-100p} {period})
Rclock clock_source CLK 50

Xclkgen CLK s sb se seb l lb d db p pb a ab ac acb VDD 0 motra_clkgen

* phase loads
Cload_s s 0 0.3p
Cload_sb sb 0 0.15p
Cload_se se 0 0.15p
Cload_seb seb 0 0.05p
Cload_l l 0 0.1p
Cload_lb lb 0 0.05p
Cload_d d 0 0.1p
Cload_db db 0 0.1p
Cload_p p 0 0.1p
Cload_pb pb 0 0.05p
Cload_a a 0 0.2p
Cload_ab ab 0 0.2p
Cload_ac ac 0 0.2p
Cload_acb acb 0 0.2p

.save v(s) v(sb) v(se) v(seb) v(l) v(lb) v(d) v(db) v(p) v(pb) v(a) v(ab) v(ac) v(acb) i(Vsupply)
* A 20 ps step gives the same figures as 5 ps within 2 ps at a third of the CPU.
.tran 20p 100n

* sampling instant
* The counter starts in any state, so every edge is taken as the first one after
* 43.5 ns and folded into -3 to 22 ns around the first se fall.
.meas tran se_fall_at WHEN v(se)=half FALL=1 TD=43.5n

* s and sb edges
.meas tran s_rise_at WHEN v(s)=half RISE=1 TD=43.5n
.meas tran s_rise_s param='s_rise_at - se_fall_at - 25n*floor((s_rise_at - se_fall_at + 3n)/25n)'
.meas tran s_fall_at WHEN v(s)=half FALL=1 TD=43.5n
.meas tran s_fall_s param='s_fall_at - se_fall_at - 25n*floor((s_fall_at - se_fall_at + 3n)/25n)'
.meas tran s_b_fall_at WHEN v(sb)=half FALL=1 TD=43.5n
.meas tran s_b_fall_s param='s_b_fall_at - se_fall_at - 25n*floor((s_b_fall_at - se_fall_at + 3n)/25n)'
.meas tran s_b_rise_at WHEN v(sb)=half RISE=1 TD=43.5n
.meas tran s_b_rise_s param='s_b_rise_at - se_fall_at - 25n*floor((s_b_rise_at - se_fall_at + 3n)/25n)'

* se and seb edges
.meas tran se_rise_at WHEN v(se)=half RISE=1 TD=43.5n
.meas tran se_rise_s param='se_rise_at - se_fall_at - 25n*floor((se_rise_at - se_fall_at + 3n)/25n)'
.meas tran se_fall_s param='0'
.meas tran se_b_fall_at WHEN v(seb)=half FALL=1 TD=43.5n
.meas tran se_b_fall_s param='se_b_fall_at - se_fall_at - 25n*floor((se_b_fall_at - se_fall_at + 3n)/25n)'
.meas tran se_b_rise_at WHEN v(seb)=half RISE=1 TD=43.5n
.meas tran se_b_rise_s param='se_b_rise_at - se_fall_at - 25n*floor((se_b_rise_at - se_fall_at + 3n)/25n)'

* l and lb edges
.meas tran l_rise_at WHEN v(l)=half RISE=1 TD=43.5n
.meas tran l_rise_s param='l_rise_at - se_fall_at - 25n*floor((l_rise_at - se_fall_at + 3n)/25n)'
.meas tran l_fall_at WHEN v(l)=half FALL=1 TD=43.5n
.meas tran l_fall_s param='l_fall_at - se_fall_at - 25n*floor((l_fall_at - se_fall_at + 3n)/25n)'
.meas tran l_b_fall_at WHEN v(lb)=half FALL=1 TD=43.5n
.meas tran l_b_fall_s param='l_b_fall_at - se_fall_at - 25n*floor((l_b_fall_at - se_fall_at + 3n)/25n)'
.meas tran l_b_rise_at WHEN v(lb)=half RISE=1 TD=43.5n
.meas tran l_b_rise_s param='l_b_rise_at - se_fall_at - 25n*floor((l_b_rise_at - se_fall_at + 3n)/25n)'

* d and db edges
.meas tran d_rise_at WHEN v(d)=half RISE=1 TD=43.5n
.meas tran d_rise_s param='d_rise_at - se_fall_at - 25n*floor((d_rise_at - se_fall_at + 3n)/25n)'
.meas tran d_fall_at WHEN v(d)=half FALL=1 TD=43.5n
.meas tran d_fall_s param='d_fall_at - se_fall_at - 25n*floor((d_fall_at - se_fall_at + 3n)/25n)'
.meas tran d_b_fall_at WHEN v(db)=half FALL=1 TD=43.5n
.meas tran d_b_fall_s param='d_b_fall_at - se_fall_at - 25n*floor((d_b_fall_at - se_fall_at + 3n)/25n)'
.meas tran d_b_rise_at WHEN v(db)=half RISE=1 TD=43.5n
.meas tran d_b_rise_s param='d_b_rise_at - se_fall_at - 25n*floor((d_b_rise_at - se_fall_at + 3n)/25n)'

* p and pb edges
.meas tran p_rise_at WHEN v(p)=half RISE=1 TD=43.5n
.meas tran p_rise_s param='p_rise_at - se_fall_at - 25n*floor((p_rise_at - se_fall_at + 3n)/25n)'
.meas tran p_fall_at WHEN v(p)=half FALL=1 TD=43.5n
.meas tran p_fall_s param='p_fall_at - se_fall_at - 25n*floor((p_fall_at - se_fall_at + 3n)/25n)'
.meas tran p_b_fall_at WHEN v(pb)=half FALL=1 TD=43.5n
.meas tran p_b_fall_s param='p_b_fall_at - se_fall_at - 25n*floor((p_b_fall_at - se_fall_at + 3n)/25n)'
.meas tran p_b_rise_at WHEN v(pb)=half RISE=1 TD=43.5n
.meas tran p_b_rise_s param='p_b_rise_at - se_fall_at - 25n*floor((p_b_rise_at - se_fall_at + 3n)/25n)'

* a and ab edges
.meas tran a_rise_at WHEN v(a)=half RISE=1 TD=43.5n
.meas tran a_rise_s param='a_rise_at - se_fall_at - 25n*floor((a_rise_at - se_fall_at + 3n)/25n)'
.meas tran a_fall_at WHEN v(a)=half FALL=1 TD=43.5n
.meas tran a_fall_s param='a_fall_at - se_fall_at - 25n*floor((a_fall_at - se_fall_at + 3n)/25n)'
.meas tran a_b_fall_at WHEN v(ab)=half FALL=1 TD=43.5n
.meas tran a_b_fall_s param='a_b_fall_at - se_fall_at - 25n*floor((a_b_fall_at - se_fall_at + 3n)/25n)'
.meas tran a_b_rise_at WHEN v(ab)=half RISE=1 TD=43.5n
.meas tran a_b_rise_s param='a_b_rise_at - se_fall_at - 25n*floor((a_b_rise_at - se_fall_at + 3n)/25n)'

* ac and acb edges
.meas tran ac_rise_at WHEN v(ac)=half RISE=1 TD=43.5n
.meas tran ac_rise_s param='ac_rise_at - se_fall_at - 25n*floor((ac_rise_at - se_fall_at + 3n)/25n)'
.meas tran ac_fall_at WHEN v(ac)=half FALL=1 TD=43.5n
.meas tran ac_fall_s param='ac_fall_at - se_fall_at - 25n*floor((ac_fall_at - se_fall_at + 3n)/25n)'
.meas tran ac_b_fall_at WHEN v(acb)=half FALL=1 TD=43.5n
.meas tran ac_b_fall_s param='ac_b_fall_at - se_fall_at - 25n*floor((ac_b_fall_at - se_fall_at + 3n)/25n)'
.meas tran ac_b_rise_at WHEN v(acb)=half RISE=1 TD=43.5n
.meas tran ac_b_rise_s param='ac_b_rise_at - se_fall_at - 25n*floor((ac_b_rise_at - se_fall_at + 3n)/25n)'

* phase lengths
.meas tran s_len_ns param='1e9*(s_fall_s - s_rise_s - 25n*floor((s_fall_s - s_rise_s)/25n))'
.meas tran se_len_ns param='1e9*(se_fall_s - se_rise_s - 25n*floor((se_fall_s - se_rise_s)/25n))'
.meas tran l_len_ns param='1e9*(l_fall_s - l_rise_s - 25n*floor((l_fall_s - l_rise_s)/25n))'
.meas tran d_len_ns param='1e9*(d_fall_s - d_rise_s - 25n*floor((d_fall_s - d_rise_s)/25n))'
.meas tran p_len_ns param='1e9*(p_fall_s - p_rise_s - 25n*floor((p_fall_s - p_rise_s)/25n))'
.meas tran a_len_ns param='1e9*(a_fall_s - a_rise_s - 25n*floor((a_fall_s - a_rise_s)/25n))'
.meas tran ac_len_ns param='1e9*(ac_fall_s - ac_rise_s - 25n*floor((ac_fall_s - ac_rise_s)/25n))'
.meas tran ac_a_len_ps param='1e12*(ac_fall_s - ac_rise_s - a_fall_s + a_rise_s)'

* gaps between phases
.meas tran ac_delay_rise_ns param='1e9*(ac_rise_s - a_rise_s)'
.meas tran ac_delay_fall_ns param='1e9*(ac_fall_s - a_fall_s)'
.meas tran gap_ac_s_ns param='1e9*(s_rise_s - ac_fall_s)'
.meas tran gap_se_s_ns param='1e9*(s_fall_s - se_fall_s)'
.meas tran gap_s_d_ns param='1e9*(d_rise_s - s_fall_s)'
.meas tran gap_s_p_ns param='1e9*(p_rise_s - s_fall_s)'
.meas tran gap_p_a_ns param='1e9*(a_rise_s - p_fall_s)'
.meas tran gap_d_s_ns param='1e9*(s_rise_s - d_fall_s)'
.meas tran d_after_a_ps param='1e12*(d_fall_s - a_fall_s)'
.meas tran se_after_s_ps param='1e12*(se_rise_s - s_rise_s)'
.meas tran l_after_se_ps param='1e12*(l_rise_s - se_fall_s)'

* complement skew, complement edge less phase edge
.meas tran s_skew_rise_ps param='1e12*(s_b_fall_s - s_rise_s)'
.meas tran s_skew_fall_ps param='1e12*(s_b_rise_s - s_fall_s)'
.meas tran se_skew_rise_ps param='1e12*(se_b_fall_s - se_rise_s)'
.meas tran se_skew_fall_ps param='1e12*(se_b_rise_s - se_fall_s)'
.meas tran l_skew_rise_ps param='1e12*(l_b_fall_s - l_rise_s)'
.meas tran l_skew_fall_ps param='1e12*(l_b_rise_s - l_fall_s)'
.meas tran d_skew_rise_ps param='1e12*(d_b_fall_s - d_rise_s)'
.meas tran d_skew_fall_ps param='1e12*(d_b_rise_s - d_fall_s)'
.meas tran p_skew_rise_ps param='1e12*(p_b_fall_s - p_rise_s)'
.meas tran p_skew_fall_ps param='1e12*(p_b_rise_s - p_fall_s)'
.meas tran a_skew_rise_ps param='1e12*(a_b_fall_s - a_rise_s)'
.meas tran a_skew_fall_ps param='1e12*(a_b_rise_s - a_fall_s)'
.meas tran ac_skew_rise_ps param='1e12*(ac_b_fall_s - ac_rise_s)'
.meas tran ac_skew_fall_ps param='1e12*(ac_b_rise_s - ac_fall_s)'

* edge times, 10 to 90 percent, the slower edge of each node
.meas tran s_rise_time TRIG v(s) VAL=lo10 RISE=1 TD=43.5n TARG v(s) VAL=hi90 RISE=1 TD=43.5n
.meas tran s_fall_time TRIG v(s) VAL=hi90 FALL=1 TD=43.5n TARG v(s) VAL=lo10 FALL=1 TD=43.5n
.meas tran s_edge_ps param='1e12*max(s_rise_time, s_fall_time)'
.meas tran sb_rise_time TRIG v(sb) VAL=lo10 RISE=1 TD=43.5n TARG v(sb) VAL=hi90 RISE=1 TD=43.5n
.meas tran sb_fall_time TRIG v(sb) VAL=hi90 FALL=1 TD=43.5n TARG v(sb) VAL=lo10 FALL=1 TD=43.5n
.meas tran sb_edge_ps param='1e12*max(sb_rise_time, sb_fall_time)'
.meas tran se_rise_time TRIG v(se) VAL=lo10 RISE=1 TD=43.5n TARG v(se) VAL=hi90 RISE=1 TD=43.5n
.meas tran se_fall_time TRIG v(se) VAL=hi90 FALL=1 TD=43.5n TARG v(se) VAL=lo10 FALL=1 TD=43.5n
.meas tran se_edge_ps param='1e12*max(se_rise_time, se_fall_time)'
.meas tran seb_rise_time TRIG v(seb) VAL=lo10 RISE=1 TD=43.5n TARG v(seb) VAL=hi90 RISE=1 TD=43.5n
.meas tran seb_fall_time TRIG v(seb) VAL=hi90 FALL=1 TD=43.5n TARG v(seb) VAL=lo10 FALL=1 TD=43.5n
.meas tran seb_edge_ps param='1e12*max(seb_rise_time, seb_fall_time)'
.meas tran l_rise_time TRIG v(l) VAL=lo10 RISE=1 TD=43.5n TARG v(l) VAL=hi90 RISE=1 TD=43.5n
.meas tran l_fall_time TRIG v(l) VAL=hi90 FALL=1 TD=43.5n TARG v(l) VAL=lo10 FALL=1 TD=43.5n
.meas tran l_edge_ps param='1e12*max(l_rise_time, l_fall_time)'
.meas tran lb_rise_time TRIG v(lb) VAL=lo10 RISE=1 TD=43.5n TARG v(lb) VAL=hi90 RISE=1 TD=43.5n
.meas tran lb_fall_time TRIG v(lb) VAL=hi90 FALL=1 TD=43.5n TARG v(lb) VAL=lo10 FALL=1 TD=43.5n
.meas tran lb_edge_ps param='1e12*max(lb_rise_time, lb_fall_time)'
.meas tran d_rise_time TRIG v(d) VAL=lo10 RISE=1 TD=43.5n TARG v(d) VAL=hi90 RISE=1 TD=43.5n
.meas tran d_fall_time TRIG v(d) VAL=hi90 FALL=1 TD=43.5n TARG v(d) VAL=lo10 FALL=1 TD=43.5n
.meas tran d_edge_ps param='1e12*max(d_rise_time, d_fall_time)'
.meas tran db_rise_time TRIG v(db) VAL=lo10 RISE=1 TD=43.5n TARG v(db) VAL=hi90 RISE=1 TD=43.5n
.meas tran db_fall_time TRIG v(db) VAL=hi90 FALL=1 TD=43.5n TARG v(db) VAL=lo10 FALL=1 TD=43.5n
.meas tran db_edge_ps param='1e12*max(db_rise_time, db_fall_time)'
.meas tran p_rise_time TRIG v(p) VAL=lo10 RISE=1 TD=43.5n TARG v(p) VAL=hi90 RISE=1 TD=43.5n
.meas tran p_fall_time TRIG v(p) VAL=hi90 FALL=1 TD=43.5n TARG v(p) VAL=lo10 FALL=1 TD=43.5n
.meas tran p_edge_ps param='1e12*max(p_rise_time, p_fall_time)'
.meas tran pb_rise_time TRIG v(pb) VAL=lo10 RISE=1 TD=43.5n TARG v(pb) VAL=hi90 RISE=1 TD=43.5n
.meas tran pb_fall_time TRIG v(pb) VAL=hi90 FALL=1 TD=43.5n TARG v(pb) VAL=lo10 FALL=1 TD=43.5n
.meas tran pb_edge_ps param='1e12*max(pb_rise_time, pb_fall_time)'
.meas tran a_rise_time TRIG v(a) VAL=lo10 RISE=1 TD=43.5n TARG v(a) VAL=hi90 RISE=1 TD=43.5n
.meas tran a_fall_time TRIG v(a) VAL=hi90 FALL=1 TD=43.5n TARG v(a) VAL=lo10 FALL=1 TD=43.5n
.meas tran a_edge_ps param='1e12*max(a_rise_time, a_fall_time)'
.meas tran ab_rise_time TRIG v(ab) VAL=lo10 RISE=1 TD=43.5n TARG v(ab) VAL=hi90 RISE=1 TD=43.5n
.meas tran ab_fall_time TRIG v(ab) VAL=hi90 FALL=1 TD=43.5n TARG v(ab) VAL=lo10 FALL=1 TD=43.5n
.meas tran ab_edge_ps param='1e12*max(ab_rise_time, ab_fall_time)'
.meas tran ac_rise_time TRIG v(ac) VAL=lo10 RISE=1 TD=43.5n TARG v(ac) VAL=hi90 RISE=1 TD=43.5n
.meas tran ac_fall_time TRIG v(ac) VAL=hi90 FALL=1 TD=43.5n TARG v(ac) VAL=lo10 FALL=1 TD=43.5n
.meas tran ac_edge_ps param='1e12*max(ac_rise_time, ac_fall_time)'
.meas tran acb_rise_time TRIG v(acb) VAL=lo10 RISE=1 TD=43.5n TARG v(acb) VAL=hi90 RISE=1 TD=43.5n
.meas tran acb_fall_time TRIG v(acb) VAL=hi90 FALL=1 TD=43.5n TARG v(acb) VAL=lo10 FALL=1 TD=43.5n
.meas tran acb_edge_ps param='1e12*max(acb_rise_time, acb_fall_time)'

* supply power over the last three conversions
.meas tran supply_current_a AVG i(Vsupply) FROM=25n TO=100n
.meas tran power_mw param='-supply_current_a*supply*1e3'

.end
