* MOTRA clock generator block bench

.param supply={vdd}
.param half={supply/2}
.param lo10={supply*0.1} hi90={supply*0.9}

* supply and clock
Vsupply VDD 0 {supply}
Vclock clock_source 0 PULSE(0 {supply} 2n 100p 100p 12.4n 25n)
Rclock clock_source CLK 50

Xclkgen CLK s sb se seb l lb d db a ab p pb VDD 0 motra_clkgen

* phase loads, estimates of the blocks each phase drives
Cload_s s 0 0.3p
Cload_sb sb 0 0.15p
Cload_se se 0 0.15p
Cload_seb seb 0 0.05p
Cload_l l 0 0.1p
Cload_lb lb 0 0.05p
Cload_d d 0 0.1p
Cload_db db 0 0.1p
Cload_a a 0 0.2p
Cload_ab ab 0 0.2p
Cload_p p 0 0.1p
Cload_pb pb 0 0.05p

.save v(CLK) v(s) v(sb) v(se) v(seb) v(l) v(lb) v(d) v(db) v(a) v(ab) v(p) v(pb) i(Vsupply)
.tran 2p 103n

* clock edges of the third cycle
.meas tran clk_rise_s WHEN v(CLK)=half RISE=1 TD=51n
.meas tran clk_fall_s WHEN v(CLK)=half FALL=1 TD=63n
.meas tran clk_next_rise_s WHEN v(CLK)=half RISE=1 TD=76n

* phase edges against the clock edges
* skew is the complement edge less the phase edge
.meas tran s_up_s WHEN v(s)=half RISE=1 TD=51n
.meas tran s_down_s WHEN v(s)=half FALL=1 TD=63n
.meas tran sb_up_s WHEN v(sb)=half FALL=1 TD=51n
.meas tran sb_down_s WHEN v(sb)=half RISE=1 TD=63n
.meas tran s_rise_ns param='(s_up_s-clk_rise_s)*1e9'
.meas tran s_fall_ns param='(s_down_s-clk_fall_s)*1e9'
.meas tran s_skew_rise_ps param='(sb_up_s-s_up_s)*1e12'
.meas tran s_skew_fall_ps param='(sb_down_s-s_down_s)*1e12'

.meas tran se_up_s WHEN v(se)=half RISE=1 TD=51n
.meas tran se_down_s WHEN v(se)=half FALL=1 TD=63n
.meas tran seb_up_s WHEN v(seb)=half FALL=1 TD=51n
.meas tran seb_down_s WHEN v(seb)=half RISE=1 TD=63n
.meas tran se_rise_ns param='(se_up_s-clk_rise_s)*1e9'
.meas tran se_fall_ns param='(se_down_s-clk_fall_s)*1e9'
.meas tran se_skew_rise_ps param='(seb_up_s-se_up_s)*1e12'
.meas tran se_skew_fall_ps param='(seb_down_s-se_down_s)*1e12'

.meas tran l_up_s WHEN v(l)=half RISE=1 TD=63n
.meas tran l_down_s WHEN v(l)=half FALL=1 TD=76n
.meas tran lb_up_s WHEN v(lb)=half FALL=1 TD=63n
.meas tran lb_down_s WHEN v(lb)=half RISE=1 TD=76n
.meas tran l_rise_ns param='(l_up_s-clk_fall_s)*1e9'
.meas tran l_fall_ns param='(l_down_s-clk_next_rise_s)*1e9'
.meas tran l_skew_rise_ps param='(lb_up_s-l_up_s)*1e12'
.meas tran l_skew_fall_ps param='(lb_down_s-l_down_s)*1e12'

.meas tran d_up_s WHEN v(d)=half RISE=1 TD=63n
.meas tran d_down_s WHEN v(d)=half FALL=1 TD=76n
.meas tran db_up_s WHEN v(db)=half FALL=1 TD=63n
.meas tran db_down_s WHEN v(db)=half RISE=1 TD=76n
.meas tran d_rise_ns param='(d_up_s-clk_fall_s)*1e9'
.meas tran d_fall_ns param='(d_down_s-clk_next_rise_s)*1e9'
.meas tran d_skew_rise_ps param='(db_up_s-d_up_s)*1e12'
.meas tran d_skew_fall_ps param='(db_down_s-d_down_s)*1e12'

.meas tran a_up_s WHEN v(a)=half RISE=1 TD=63n
.meas tran a_down_s WHEN v(a)=half FALL=1 TD=76n
.meas tran ab_up_s WHEN v(ab)=half FALL=1 TD=63n
.meas tran ab_down_s WHEN v(ab)=half RISE=1 TD=76n
.meas tran a_rise_ns param='(a_up_s-clk_fall_s)*1e9'
.meas tran a_fall_ns param='(a_down_s-clk_next_rise_s)*1e9'
.meas tran a_skew_rise_ps param='(ab_up_s-a_up_s)*1e12'
.meas tran a_skew_fall_ps param='(ab_down_s-a_down_s)*1e12'

.meas tran p_up_s WHEN v(p)=half RISE=1 TD=51n
.meas tran p_down_s WHEN v(p)=half FALL=1 TD=63n
.meas tran pb_up_s WHEN v(pb)=half FALL=1 TD=51n
.meas tran pb_down_s WHEN v(pb)=half RISE=1 TD=63n
.meas tran p_rise_ns param='(p_up_s-clk_rise_s)*1e9'
.meas tran p_fall_ns param='(p_down_s-clk_fall_s)*1e9'
.meas tran p_skew_rise_ps param='(pb_up_s-p_up_s)*1e12'
.meas tran p_skew_fall_ps param='(pb_down_s-p_down_s)*1e12'

* next tracking phase
.meas tran s_next_up_s WHEN v(s)=half RISE=1 TD=76n
.meas tran se_next_up_s WHEN v(se)=half RISE=1 TD=76n
.meas tran p_next_up_s WHEN v(p)=half RISE=1 TD=76n

* gaps between phases
.meas tran gap_se_s_ns param='(s_down_s-se_down_s)*1e9'
.meas tran gap_s_d_ns param='(d_up_s-s_down_s)*1e9'
.meas tran gap_d_s_ns param='(s_next_up_s-d_down_s)*1e9'
.meas tran gap_p_a_ns param='(a_up_s-p_down_s)*1e9'
.meas tran gap_a_s_ns param='(s_next_up_s-a_down_s)*1e9'
.meas tran gap_a_se_ns param='(se_next_up_s-a_down_s)*1e9'
.meas tran gap_a_p_ns param='(p_next_up_s-a_down_s)*1e9'
.meas tran a_width_ns param='(a_down_s-a_up_s)*1e9'

* edge times, 10 to 90 percent
.meas tran s_rise_time_s TRIG v(s) VAL=lo10 RISE=1 TD=51n TARG v(s) VAL=hi90 RISE=1 TD=51n
.meas tran s_fall_time_s TRIG v(s) VAL=hi90 FALL=1 TD=51n TARG v(s) VAL=lo10 FALL=1 TD=51n
.meas tran sb_rise_time_s TRIG v(sb) VAL=lo10 RISE=1 TD=51n TARG v(sb) VAL=hi90 RISE=1 TD=51n
.meas tran sb_fall_time_s TRIG v(sb) VAL=hi90 FALL=1 TD=51n TARG v(sb) VAL=lo10 FALL=1 TD=51n
.meas tran se_rise_time_s TRIG v(se) VAL=lo10 RISE=1 TD=51n TARG v(se) VAL=hi90 RISE=1 TD=51n
.meas tran se_fall_time_s TRIG v(se) VAL=hi90 FALL=1 TD=51n TARG v(se) VAL=lo10 FALL=1 TD=51n
.meas tran seb_rise_time_s TRIG v(seb) VAL=lo10 RISE=1 TD=51n TARG v(seb) VAL=hi90 RISE=1 TD=51n
.meas tran seb_fall_time_s TRIG v(seb) VAL=hi90 FALL=1 TD=51n TARG v(seb) VAL=lo10 FALL=1 TD=51n
.meas tran l_rise_time_s TRIG v(l) VAL=lo10 RISE=1 TD=51n TARG v(l) VAL=hi90 RISE=1 TD=51n
.meas tran l_fall_time_s TRIG v(l) VAL=hi90 FALL=1 TD=51n TARG v(l) VAL=lo10 FALL=1 TD=51n
.meas tran lb_rise_time_s TRIG v(lb) VAL=lo10 RISE=1 TD=51n TARG v(lb) VAL=hi90 RISE=1 TD=51n
.meas tran lb_fall_time_s TRIG v(lb) VAL=hi90 FALL=1 TD=51n TARG v(lb) VAL=lo10 FALL=1 TD=51n
.meas tran d_rise_time_s TRIG v(d) VAL=lo10 RISE=1 TD=51n TARG v(d) VAL=hi90 RISE=1 TD=51n
.meas tran d_fall_time_s TRIG v(d) VAL=hi90 FALL=1 TD=51n TARG v(d) VAL=lo10 FALL=1 TD=51n
.meas tran db_rise_time_s TRIG v(db) VAL=lo10 RISE=1 TD=51n TARG v(db) VAL=hi90 RISE=1 TD=51n
.meas tran db_fall_time_s TRIG v(db) VAL=hi90 FALL=1 TD=51n TARG v(db) VAL=lo10 FALL=1 TD=51n
.meas tran a_rise_time_s TRIG v(a) VAL=lo10 RISE=1 TD=51n TARG v(a) VAL=hi90 RISE=1 TD=51n
.meas tran a_fall_time_s TRIG v(a) VAL=hi90 FALL=1 TD=51n TARG v(a) VAL=lo10 FALL=1 TD=51n
.meas tran ab_rise_time_s TRIG v(ab) VAL=lo10 RISE=1 TD=51n TARG v(ab) VAL=hi90 RISE=1 TD=51n
.meas tran ab_fall_time_s TRIG v(ab) VAL=hi90 FALL=1 TD=51n TARG v(ab) VAL=lo10 FALL=1 TD=51n
.meas tran p_rise_time_s TRIG v(p) VAL=lo10 RISE=1 TD=51n TARG v(p) VAL=hi90 RISE=1 TD=51n
.meas tran p_fall_time_s TRIG v(p) VAL=hi90 FALL=1 TD=51n TARG v(p) VAL=lo10 FALL=1 TD=51n
.meas tran pb_rise_time_s TRIG v(pb) VAL=lo10 RISE=1 TD=51n TARG v(pb) VAL=hi90 RISE=1 TD=51n
.meas tran pb_fall_time_s TRIG v(pb) VAL=hi90 FALL=1 TD=51n TARG v(pb) VAL=lo10 FALL=1 TD=51n

* swing over the third cycle
.meas tran s_high_v MAX v(s) FROM=52n TO=77n
.meas tran s_low_v MIN v(s) FROM=52n TO=77n
.meas tran sb_high_v MAX v(sb) FROM=52n TO=77n
.meas tran sb_low_v MIN v(sb) FROM=52n TO=77n
.meas tran se_high_v MAX v(se) FROM=52n TO=77n
.meas tran se_low_v MIN v(se) FROM=52n TO=77n
.meas tran seb_high_v MAX v(seb) FROM=52n TO=77n
.meas tran seb_low_v MIN v(seb) FROM=52n TO=77n
.meas tran l_high_v MAX v(l) FROM=52n TO=77n
.meas tran l_low_v MIN v(l) FROM=52n TO=77n
.meas tran lb_high_v MAX v(lb) FROM=52n TO=77n
.meas tran lb_low_v MIN v(lb) FROM=52n TO=77n
.meas tran d_high_v MAX v(d) FROM=52n TO=77n
.meas tran d_low_v MIN v(d) FROM=52n TO=77n
.meas tran db_high_v MAX v(db) FROM=52n TO=77n
.meas tran db_low_v MIN v(db) FROM=52n TO=77n
.meas tran a_high_v MAX v(a) FROM=52n TO=77n
.meas tran a_low_v MIN v(a) FROM=52n TO=77n
.meas tran ab_high_v MAX v(ab) FROM=52n TO=77n
.meas tran ab_low_v MIN v(ab) FROM=52n TO=77n
.meas tran p_high_v MAX v(p) FROM=52n TO=77n
.meas tran p_low_v MIN v(p) FROM=52n TO=77n
.meas tran pb_high_v MAX v(pb) FROM=52n TO=77n
.meas tran pb_low_v MIN v(pb) FROM=52n TO=77n

* supply power over cycles two to four
.meas tran supply_current_a AVG i(Vsupply) FROM=27.05n TO=102.05n
.meas tran power_mw param='-supply_current_a*supply*1e3'

.end
