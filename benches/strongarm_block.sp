StrongARM comparator block bench: offset, 1 mV resolution time and power

.param half={vdd/2}
.param step=1m

* supplies, one for each comparator
vsupply_a VDD_A 0 {vdd}
vsupply_b VDD_B 0 {vdd}

* tap model, 62.5 mV threshold through the ladder's 4 kohm with 1 pF
vtap_p tap_ps 0 {vcm + 0.03125}
vtap_n tap_ns 0 {vcm - 0.03125}
rtap_p tap_ps REFP 4k
rtap_n tap_ns REFN 4k
ctap_p REFP 0 1p
ctap_n REFN 0 1p

* phases, CLK rising at n x 25 ns
vl ls 0 pulse(0 {vdd} 12.55n 0.1n 0.1n 12.3n 25n)
vlb lbs 0 pulse({vdd} 0 12.55n 0.1n 0.1n 12.3n 25n)
va as 0 pulse(0 {vdd} 16.65n 0.1n 0.1n 8.1n 25n)
vab abs 0 pulse({vdd} 0 16.65n 0.1n 0.1n 8.1n 25n)
rl ls l 50
rlb lbs lb 50
ra as a 50
rab abs ab 50

* offset input, a staircase of 1 mV a cycle stepping at each CLK rise
vramp ramp 0 pwl(
+ 0 0.0325 24.95n 0.0325 25.05n 0.0335 49.95n 0.0335 50.05n 0.0345 74.95n 0.0345 75.05n 0.0355
+ 99.95n 0.0355 100.05n 0.0365 124.95n 0.0365 125.05n 0.0375 149.95n 0.0375 150.05n 0.0385 174.95n 0.0385 175.05n 0.0395
+ 199.95n 0.0395 200.05n 0.0405 224.95n 0.0405 225.05n 0.0415 249.95n 0.0415 250.05n 0.0425 274.95n 0.0425 275.05n 0.0435
+ 299.95n 0.0435 300.05n 0.0445 324.95n 0.0445 325.05n 0.0455 349.95n 0.0455 350.05n 0.0465 374.95n 0.0465 375.05n 0.0475
+ 399.95n 0.0475 400.05n 0.0485 424.95n 0.0485 425.05n 0.0495 449.95n 0.0495 450.05n 0.0505 474.95n 0.0505 475.05n 0.0515
+ 499.95n 0.0515 500.05n 0.0525 524.95n 0.0525 525.05n 0.0535 549.95n 0.0535 550.05n 0.0545 574.95n 0.0545 575.05n 0.0555
+ 599.95n 0.0555 600.05n 0.0565 624.95n 0.0565 625.05n 0.0575 649.95n 0.0575 650.05n 0.0585 674.95n 0.0585 675.05n 0.0595
+ 699.95n 0.0595 700.05n 0.0605 724.95n 0.0605 725.05n 0.0615 749.95n 0.0615 750.05n 0.0625 774.95n 0.0625 775.05n 0.0635
+ 799.95n 0.0635 800.05n 0.0645 824.95n 0.0645 825.05n 0.0655 849.95n 0.0655 850.05n 0.0665 874.95n 0.0665 875.05n 0.0675
+ 899.95n 0.0675 900.05n 0.0685 924.95n 0.0685 925.05n 0.0695 949.95n 0.0695 950.05n 0.0705 974.95n 0.0705 975.05n 0.0715
+ 999.95n 0.0715 1000.05n 0.0725 1024.95n 0.0725 1025.05n 0.0735 1049.95n 0.0735 1050.05n 0.0745 1074.95n 0.0745 1075.05n 0.0755
+ 1099.95n 0.0755 1100.05n 0.0765 1124.95n 0.0765 1125.05n 0.0775 1149.95n 0.0775 1150.05n 0.0785 1174.95n 0.0785 1175.05n 0.0795
+ 1199.95n 0.0795 1200.05n 0.0805 1224.95n 0.0805 1225.05n 0.0815 1249.95n 0.0815 1250.05n 0.0825 1274.95n 0.0825 1275.05n 0.0835
+ 1299.95n 0.0835 1300.05n 0.0845 1324.95n 0.0845 1325.05n 0.0855 1349.95n 0.0855 1350.05n 0.0865 1374.95n 0.0865 1375.05n 0.0875
+ 1399.95n 0.0875 1400.05n 0.0885 1424.95n 0.0885 1425.05n 0.0895 1449.95n 0.0895 1450.05n 0.0905 1474.95n 0.0905 1475.05n 0.0915)
eramp_p ramp_ps 0 value={vcm + v(ramp)/2}
eramp_n ramp_ns 0 value={vcm - v(ramp)/2}
rramp_p ramp_ps INP_A 50
rramp_n ramp_ns INN_A 50
Xoffset INP_A INN_A REFP REFN l lb a ab Q_A QB_A TQ_A VDD_A 0 motra_strongarm
einput_a input_a 0 INP_A INN_A 1
etap tap 0 REFP REFN 1
cq_a Q_A 0 10f
cqb_a QB_A 0 10f
ctq_a TQ_A 0 5f

* resolution input, +1 mV and -1 mV of overdrive in turn
vtoggle_p toggle_ps 0 pulse({vcm + 0.03175} {vcm + 0.03075} 24.95n 0.1n 0.1n 24.9n 50n)
vtoggle_n toggle_ns 0 pulse({vcm - 0.03175} {vcm - 0.03075} 24.95n 0.1n 0.1n 24.9n 50n)
rtoggle_p toggle_ps INP_B 50
rtoggle_n toggle_ns INN_B 50
Xresolve INP_B INN_B REFP REFN l lb a ab Q_B QB_B TQ_B VDD_B 0 motra_strongarm
cq_b Q_B 0 10f
cqb_b QB_B 0 10f
ctq_b TQ_B 0 5f

.save v(l) v(a) v(input_a) v(tap) v(Q_A) v(QB_A) v(TQ_A) v(Q_B) v(QB_B) v(TQ_B)
+ i(vsupply_a) i(vsupply_b)
.tran 0.1n 1500n

* offset, the first cycle that decides high
* The staircase ends a cycle's step halfway between the two inputs either side of the flip.
.meas tran flip_s WHEN v(Q_A)=half RISE=1 TD=60n
.meas tran flip_input FIND v(input_a) WHEN v(Q_A)=half RISE=1 TD=60n
.meas tran offset_mv param='(flip_input - step/2 - 0.0625)*1000'

* registered code follows the latch
.meas tran tq_flip_s WHEN v(TQ_A)=half RISE=1 TD=60n
.meas tran register_delay_ns param='(tq_flip_s - flip_s)*1e9'

* 1 mV resolution, cycles 5 (+1 mV) and 6 (-1 mV)
.meas tran l_rise_up WHEN v(l)=half RISE=5
.meas tran q_rise_up WHEN v(Q_B)=half RISE=1 TD=100n
.meas tran l_rise_down WHEN v(l)=half RISE=6
.meas tran qb_rise_down WHEN v(QB_B)=half RISE=1 TD=125n
.meas tran resolve_up_ns param='(q_rise_up - l_rise_up)*1e9'
.meas tran resolve_down_ns param='(qb_rise_down - l_rise_down)*1e9'
.meas tran resolve_ns param='max(resolve_up_ns, resolve_down_ns)'

* kickback on the tap difference, last cycle before the flip search starts
.meas tran tap_max MAX v(tap) FROM=200n TO=250n
.meas tran tap_min MIN v(tap) FROM=200n TO=250n
.meas tran kick_peak_mv param='(max(tap_max - 0.0625, 0.0625 - tap_min))*1000'
.meas tran tap_at_sample FIND v(tap) AT=237.6n
.meas tran kick_sampled_mv param='(tap_at_sample - 0.0625)*1000'

* power of one comparator, 40 cycles of the offset search
.meas tran supply_a AVG i(vsupply_a) FROM=500n TO=1500n
.meas tran supply_b AVG i(vsupply_b) FROM=500n TO=1500n
.meas tran power_uw param='-supply_a*vdd*1e6'
.meas tran power_toggling_uw param='-supply_b*vdd*1e6'
.end
