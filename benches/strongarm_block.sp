StrongARM comparator block bench: threshold, 1 mV resolution time and power

.csparam half={vdd/2}
.csparam supply={vdd}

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

* coarse search, a staircase of 1 mV a cycle stepping at each CLK rise
vcoarse coarse 0 pwl(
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

* fine search, 0.1 mV a cycle from 1 mV below the coarse threshold to 1 mV above it
vfine fine 0 pwl(
+ 0 -0.0010 124.95n -0.0010 125.05n -0.0009 149.95n -0.0009 150.05n -0.0008 174.95n -0.0008 175.05n -0.0007 199.95n -0.0007
+ 200.05n -0.0006 224.95n -0.0006 225.05n -0.0005 249.95n -0.0005 250.05n -0.0004 274.95n -0.0004 275.05n -0.0003 299.95n -0.0003
+ 300.05n -0.0002 324.95n -0.0002 325.05n -0.0001 349.95n -0.0001 350.05n 0.0000 374.95n 0.0000 375.05n 0.0001 399.95n 0.0001
+ 400.05n 0.0002 424.95n 0.0002 425.05n 0.0003 449.95n 0.0003 450.05n 0.0004 474.95n 0.0004 475.05n 0.0005 499.95n 0.0005
+ 500.05n 0.0006 524.95n 0.0006 525.05n 0.0007 549.95n 0.0007 550.05n 0.0008 574.95n 0.0008 575.05n 0.0009 599.95n 0.0009
+ 600.05n 0.0010)

* resolution input, +1 mV and -1 mV about the fine threshold in turn
vtoggle toggle 0 pulse(0.001 -0.001 24.95n 0.1n 0.1n 24.9n 50n)

* input drive
* The control script sets the centre and picks one pattern for each run.
vcentre centre 0 0
vuse_coarse use_coarse 0 1
vuse_fine use_fine 0 0
vuse_toggle use_toggle 0 0
bdrive drive 0 v=v(centre) + v(coarse)*v(use_coarse) + v(fine)*v(use_fine) + v(toggle)*v(use_toggle)
edrive_p drive_ps 0 value={vcm + v(drive)/2}
edrive_n drive_ns 0 value={vcm - v(drive)/2}
rdrive_p drive_ps INP 50
rdrive_n drive_ns INN 50
etap tap 0 REFP REFN 1

* comparator under test
Xcomparator INP INN REFP REFN l lb a ab Q QB TQ VDD_A 0 motra_strongarm
cq Q 0 10f
cqb QB 0 10f
ctq TQ 0 5f

* second comparator on the tap
* The sub-ADC feeds each tap to two comparators, the second with its reference
* crossed over. This copy loads the tap in the same way and always decides high.
Xpartner INP INN REFN REFP l lb a ab Q_B QB_B TQ_B VDD_B 0 motra_strongarm
cq_b Q_B 0 10f
cqb_b QB_B 0 10f
ctq_b TQ_B 0 5f

.save v(l) v(coarse) v(fine) v(tap) v(Q) v(QB) v(TQ) i(vsupply_a) i(vsupply_b)

.control
* A failed meas leaves its vector as it was. Every measure that a later run
* rests on is therefore preset to -1 and checked, and the script stops there.
* Each tran starts a new plot, so the thresholds pass between runs as variables.

* coarse search and power from power-up
tran 0.1n 1500n
let flip_s = -1
meas tran flip_s when v(Q)=$&half rise=1 td=60n
if flip_s < 0
  echo "coarse search: no decision"
  quit 1
end
* The threshold lies between the first level that decides high and the one
* before it, so it is taken halfway between them.
meas tran flip_level find v(coarse) when v(Q)=$&half rise=1 td=60n
let coarse_threshold = flip_level - 0.5e-3
set coarse_threshold = "$&coarse_threshold"

* registered code follows the latch
meas tran tq_flip_s when v(TQ)=$&half rise=1 td=60n
let register_delay_ns = (tq_flip_s - flip_s)*1e9

* kickback on the tap difference, last cycle before the flip search starts
meas tran tap_max max v(tap) from=200n to=250n
meas tran tap_min min v(tap) from=200n to=250n
meas tran tap_at_sample find v(tap) at=237.6n
let kick_above = tap_max - 0.0625
let kick_below = 0.0625 - tap_min
let kick_peak_mv = 500*(kick_above + kick_below + abs(kick_above - kick_below))
let kick_sampled_mv = 1000*(tap_at_sample - 0.0625)

* comparator power, 40 cycles of the search
meas tran supply_search avg i(vsupply_a) from=500n to=1500n
let power_uw = -supply_search*supply*1e6
print register_delay_ns kick_peak_mv kick_sampled_mv power_uw

* fine search, 5 cycles at the bottom step first
alter vcentre dc=$coarse_threshold
alter vuse_coarse dc=0
alter vuse_fine dc=1
tran 0.1n 625n
meas tran q_settled find v(Q) at=124n
let fine_flip_s = -1
meas tran fine_flip_s when v(Q)=$&half rise=1 from=137.5n
if fine_flip_s < 0 | q_settled > half
  echo "fine search: no decision within 1 mV of the coarse threshold"
  quit 1
end
meas tran fine_level find v(fine) when v(Q)=$&half rise=1 from=137.5n
let threshold = $coarse_threshold + fine_level - 0.05e-3
set threshold = "$&threshold"
let offset_mv = (threshold - 0.0625)*1000
print offset_mv

* resolution about the threshold, cycles 6 (+1 mV) and 7 (-1 mV) and again 8 and 9
* Each output edge is searched from its own l edge to the end of that cycle, so
* a cycle that does not decide fails rather than finding a later one.
alter vcentre dc=$threshold
alter vuse_fine dc=0
alter vuse_toggle dc=1
tran 0.1n 300n
meas tran l_rise_up when v(l)=$&half rise=1 from=160n to=165n
meas tran q_rise_up when v(Q)=$&half rise=1 from=162.5n to=175n
meas tran l_rise_down when v(l)=$&half rise=1 from=185n to=190n
meas tran qb_rise_down when v(QB)=$&half rise=1 from=187.5n to=200n
meas tran l_rise_up_again when v(l)=$&half rise=1 from=210n to=215n
meas tran q_rise_up_again when v(Q)=$&half rise=1 from=212.5n to=225n
meas tran l_rise_down_again when v(l)=$&half rise=1 from=235n to=240n
meas tran qb_rise_down_again when v(QB)=$&half rise=1 from=237.5n to=250n
let resolve_up_ns = (q_rise_up - l_rise_up)*1e9
let resolve_down_ns = (qb_rise_down - l_rise_down)*1e9
let resolve_ns = 0.5*(resolve_up_ns + resolve_down_ns + abs(resolve_up_ns - resolve_down_ns))
let repeat_up_ps = abs(q_rise_up_again - l_rise_up_again - q_rise_up + l_rise_up)*1e12
let repeat_down_ps = abs(qb_rise_down_again - l_rise_down_again - qb_rise_down + l_rise_down)*1e12
let resolve_repeat_ps = 0.5*(repeat_up_ps + repeat_down_ps + abs(repeat_up_ps - repeat_down_ps))
meas tran supply_toggling avg i(vsupply_a) from=100n to=300n
let power_toggling_uw = -supply_toggling*supply*1e6
print resolve_up_ns resolve_down_ns resolve_ns resolve_repeat_ps power_toggling_uw
.endc
.end
