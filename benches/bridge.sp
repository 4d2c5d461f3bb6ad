bridge weights of the capacitor array

xdut top mid m5 m4 m3 m2 m1 m0 s l3 l2 l1 l0 term 0 cdac

* next stage: reset switch drains, comparator gate, staircase drain
xload_top top 0 cparasitic c=12f
xload_mid mid 0 cparasitic c=2f

vterm term 0 {vcm}
vm5 m5 0 pwl(0 {vcm} 5n {vcm} 5.2n {vref})
vm4 m4 0 pwl(0 {vcm} 15n {vcm} 15.2n {vref})
vm3 m3 0 pwl(0 {vcm} 25n {vcm} 25.2n {vref})
vm2 m2 0 pwl(0 {vcm} 35n {vcm} 35.2n {vref})
vm1 m1 0 pwl(0 {vcm} 45n {vcm} 45.2n {vref})
vm0 m0 0 pwl(0 {vcm} 55n {vcm} 55.2n {vref})
vs s 0 pwl(0 {vcm} 65n {vcm} 65.2n {vref})
vl3 l3 0 pwl(0 {vcm} 75n {vcm} 75.2n {vref})
vl2 l2 0 pwl(0 {vcm} 85n {vcm} 85.2n {vref})
vl1 l1 0 pwl(0 {vcm} 95n {vcm} 95.2n {vref})
vl0 l0 0 pwl(0 {vcm} 105n {vcm} 105.2n {vref})

.ic v(top)={vcm} v(mid)={vcm}

.control
set num_threads=1
save top
tran 0.05n 115n
meas tran m5_before find v(top) at=4n
meas tran m5_after find v(top) at=14n
meas tran m4_before find v(top) at=14n
meas tran m4_after find v(top) at=24n
meas tran m3_before find v(top) at=24n
meas tran m3_after find v(top) at=34n
meas tran m2_before find v(top) at=34n
meas tran m2_after find v(top) at=44n
meas tran m1_before find v(top) at=44n
meas tran m1_after find v(top) at=54n
meas tran m0_before find v(top) at=54n
meas tran m0_after find v(top) at=64n
meas tran s_before find v(top) at=64n
meas tran s_after find v(top) at=74n
meas tran l3_before find v(top) at=74n
meas tran l3_after find v(top) at=84n
meas tran l2_before find v(top) at=84n
meas tran l2_after find v(top) at=94n
meas tran l1_before find v(top) at=94n
meas tran l1_after find v(top) at=104n
meas tran l0_before find v(top) at=104n
meas tran l0_after find v(top) at=114n
let msb_step = (m5_after - m5_before) - (m4_after - m4_before) - (m3_after - m3_before) - (m2_after - m2_before) - (m1_after - m1_before) - (m0_after - m0_before)
let lsb_unit = ((l3_after - l3_before) + (l2_after - l2_before) + (l1_after - l1_before) + (l0_after - l0_before)) / 15
* codes missing at mid-scale, at calibration resolution: 32 - 2 (w32 - w16 - ... - w1) / lsb unit
let gap_codes = 32 - 2 * msb_step / lsb_unit
let ratio = (m5_after - m5_before) / 32 / lsb_unit
print gap_codes ratio
.endc
.end
