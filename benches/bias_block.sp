* MOTRA PTAT bias block bench

.param supply={vdd}

* supplies, 1 ohm each
* The main cell runs at the corner's VDD. Two more copies run at the ends of the
* supply range for the supply figure.
Vsupply vdd_source 0 PWL(0 0 100n {supply} 6u {supply} 6.001u {supply-0.1} 8u {supply-0.1} 8.001u {supply})
Rsupply vdd_source VDD 1
Vsupply_low low_source 0 PWL(0 0 100n 1.62)
Rsupply_low low_source VDD_LOW 1
Vsupply_high high_source 0 PWL(0 0 100n 1.98)
Rsupply_high high_source VDD_HIGH 1

* main cell
* The series sources move each output node by 0.1 V either way at 3 and 4 us.
* The IBP replica runs from VDD but not through Vsense_cell.
Vsense_cell VDD vdd_cell 0
Xbias IBN IBP vdd_cell 0 motra_bias
Vshift_n IBN ibn_load PWL(0 0 3u 0 3.001u 0.1 4u 0.1 4.001u -0.1 5u -0.1 5.001u 0)
Xload_n ibn_load ibn_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vshift_p ibp_load IBP PWL(0 0 3u 0 3.001u 0.1 4u 0.1 4.001u -0.1 5u -0.1 5.001u 0)
Xload_p ibp_load ibp_load VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* replica decoupling, as in the amplifier
Xdecouple_n ibn_load 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xdecouple_p ibp_load 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* copies at 1.62 and 1.98 V
Xbias_low IBN_LOW IBP_LOW VDD_LOW 0 motra_bias
Vsense_n_low IBN_LOW ibn_low_load 0
Xload_n_low ibn_low_load ibn_low_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsense_p_low ibp_low_load IBP_LOW 0
Xload_p_low ibp_low_load ibp_low_load VDD_LOW VDD_LOW sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdecouple_n_low ibn_low_load 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xdecouple_p_low ibp_low_load 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xbias_high IBN_HIGH IBP_HIGH VDD_HIGH 0 motra_bias
Vsense_n_high IBN_HIGH ibn_high_load 0
Xload_n_high ibn_high_load ibn_high_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsense_p_high ibp_high_load IBP_HIGH 0
Xload_p_high ibp_high_load ibp_high_load VDD_HIGH VDD_HIGH sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdecouple_n_high ibn_high_load 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xdecouple_p_high ibp_high_load 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.save i(Vshift_n) i(Vshift_p) i(Vsense_cell) i(Vsense_n_low) i(Vsense_p_low) i(Vsense_n_high) i(Vsense_p_high)

.control
* Gear integration: with trapezoidal the output currents ring point to point
* by about 1 % once the cell is quiet, which is numerical only.
option method=gear

* main run at the corner temperature
tran 2n 10u
let ibn = i(Vshift_n)
let ibp = i(Vshift_p)

* final currents and supply current
meas tran ibn_a avg ibn from=2.5u to=3u
meas tran ibp_a avg ibp from=2.5u to=3u
meas tran idd_a avg i(Vsense_cell) from=2.5u to=3u
let ibn_ua = ibn_a * 1e6
let ibp_ua = ibp_a * 1e6
let idd_ua = idd_a * 1e6
print ibn_ua ibp_ua idd_ua

* start-up: last time either current is 1 % away from its final value
let ibn_dev = abs(ibn / ibn_a - 1)
let ibp_dev = abs(ibp / ibp_a - 1)
meas tran ibn_start_s when ibn_dev=0.01 cross=last from=0 to=2.5u
meas tran ibp_start_s when ibp_dev=0.01 cross=last from=0 to=2.5u
let startup_ns = (ibn_start_s + ibp_start_s + abs(ibn_start_s - ibp_start_s)) * 0.5e9
print startup_ns

* output resistance: each node moved 0.1 V up, then down, worst of the two
meas tran ibn_up_a avg ibn from=3.5u to=4u
meas tran ibn_down_a avg ibn from=4.5u to=5u
meas tran ibp_up_a avg ibp from=3.5u to=4u
meas tran ibp_down_a avg ibp from=4.5u to=5u
let ibn_up_dev = abs(ibn_up_a / ibn_a - 1)
let ibn_down_dev = abs(ibn_down_a / ibn_a - 1)
let ibp_up_dev = abs(ibp_up_a / ibp_a - 1)
let ibp_down_dev = abs(ibp_down_a / ibp_a - 1)
let ibn_rout_pct = 50 * (ibn_up_dev + ibn_down_dev + abs(ibn_up_dev - ibn_down_dev))
let ibp_rout_pct = 50 * (ibp_up_dev + ibp_down_dev + abs(ibp_up_dev - ibp_down_dev))
print ibn_rout_pct ibp_rout_pct

* VDD steps of 0.1 V down at 6 us and back at 8 us
* Settling is to 0.1 % of the value at the end of each step. The ring figures
* are the largest excursion past that value on the far side of the first
* swing, from 20 ns after each edge, and stay near zero without ringing.
meas tran ibn_step_a avg ibn from=7.5u to=8u
meas tran ibn_back_a avg ibn from=9.5u to=10u
let ibn_step_dev = abs(ibn / ibn_step_a - 1)
let ibn_back_dev = abs(ibn / ibn_back_a - 1)
let ibn_step_rel = ibn / ibn_step_a - 1
let ibn_back_rel = ibn / ibn_back_a - 1
meas tran ibn_step_peak max ibn_step_dev from=6u to=8u
meas tran ibn_back_peak max ibn_back_dev from=8u to=10u
meas tran ibn_step_over max ibn_step_rel from=6.02u to=8u
meas tran ibn_back_under min ibn_back_rel from=8.02u to=10u
meas tran ibn_step_s when ibn_step_dev=0.001 cross=last from=6u to=8u
meas tran ibn_back_s when ibn_back_dev=0.001 cross=last from=8u to=10u
let step_down_settle_ns = (ibn_step_s - 6u) * 1e9
let step_up_settle_ns = (ibn_back_s - 8u) * 1e9
let step_down_peak_pct = 100 * ibn_step_peak
let step_up_peak_pct = 100 * ibn_back_peak
let step_down_ring_pct = 50 * (ibn_step_over + abs(ibn_step_over))
let step_up_ring_pct = 50 * (abs(ibn_back_under) - ibn_back_under)
print step_down_settle_ns step_up_settle_ns step_down_peak_pct step_up_peak_pct step_down_ring_pct step_up_ring_pct

* supply: the 1.98 V copy against the 1.62 V copy, magnitude
meas tran ibn_low_a avg i(Vsense_n_low) from=2.5u to=3u
meas tran ibn_high_a avg i(Vsense_n_high) from=2.5u to=3u
meas tran ibp_low_a avg i(Vsense_p_low) from=2.5u to=3u
meas tran ibp_high_a avg i(Vsense_p_high) from=2.5u to=3u
let ibn_supply_pct = 100 * abs(ibn_high_a / ibn_low_a - 1)
let ibp_supply_pct = 100 * abs(ibp_high_a / ibp_low_a - 1)
print ibn_supply_pct ibp_supply_pct

* currents at -20, 27 and 85 C, each from its own power-up
option temp=-20
tran 2n 3u
meas tran ibn_cold_a avg i(Vshift_n) from=2.5u to=3u
meas tran ibp_cold_a avg i(Vshift_p) from=2.5u to=3u
set ibn_cold = "$&ibn_cold_a"
set ibp_cold = "$&ibp_cold_a"
option temp=27
tran 2n 3u
meas tran ibn_room_a avg i(Vshift_n) from=2.5u to=3u
meas tran ibp_room_a avg i(Vshift_p) from=2.5u to=3u
set ibn_room = "$&ibn_room_a"
set ibp_room = "$&ibp_room_a"
option temp=85
tran 2n 3u
meas tran ibn_hot_a avg i(Vshift_n) from=2.5u to=3u
meas tran ibp_hot_a avg i(Vshift_p) from=2.5u to=3u
set ibn_hot = "$&ibn_hot_a"
set ibp_hot = "$&ibp_hot_a"
let ibn_m20c_ua = $ibn_cold * 1e6
let ibn_27c_ua = $ibn_room * 1e6
let ibn_85c_ua = $ibn_hot * 1e6
let ibp_m20c_ua = $ibp_cold * 1e6
let ibp_27c_ua = $ibp_room * 1e6
let ibp_85c_ua = $ibp_hot * 1e6
print ibn_m20c_ua ibn_27c_ua ibn_85c_ua ibp_m20c_ua ibp_27c_ua ibp_85c_ua

* PTAT error: I(T) / I(27 C) against T / 300.15 K
let ibn_ptat_m20c_pct = 100 * (($ibn_cold / $ibn_room) / (253.15 / 300.15) - 1)
let ibn_ptat_85c_pct = 100 * (($ibn_hot / $ibn_room) / (358.15 / 300.15) - 1)
let ibp_ptat_m20c_pct = 100 * (($ibp_cold / $ibp_room) / (253.15 / 300.15) - 1)
let ibp_ptat_85c_pct = 100 * (($ibp_hot / $ibp_room) / (358.15 / 300.15) - 1)
let ibn_ptat_worst = 0.5 * (abs(ibn_ptat_m20c_pct) + abs(ibn_ptat_85c_pct) + abs(abs(ibn_ptat_m20c_pct) - abs(ibn_ptat_85c_pct)))
let ibp_ptat_worst = 0.5 * (abs(ibp_ptat_m20c_pct) + abs(ibp_ptat_85c_pct) + abs(abs(ibp_ptat_m20c_pct) - abs(ibp_ptat_85c_pct)))
let ptat_err_pct = 0.5 * (ibn_ptat_worst + ibp_ptat_worst + abs(ibn_ptat_worst - ibp_ptat_worst))
print ibn_ptat_m20c_pct ibn_ptat_85c_pct ibp_ptat_m20c_pct ibp_ptat_85c_pct ptat_err_pct
.endc

.end
