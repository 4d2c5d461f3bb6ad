* top_switch leakage from an open top plate at three levels, and reset settling

* supplies, references through 100 nF of decoupling and 1 nH and 0.5 ohm of wire
vsupply vdd 0 {vdd}
vcmsource vcm_source 0 {vcm}
rcm vcm_source vcm_bypass 2
ccm vcm_bypass 0 100n
lcm vcm_bypass vcm_wire 1n
rcm_wire vcm_wire vcm 0.5

* reset from the controller, 100 ps edges through 50 ohm
vreset reset_source 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 62n 0 62.1n {vdd} 75n {vdd} 75.1n 0
+ 107n 0 107.1n {vdd} 120n {vdd} 120.1n 0 152n 0 152.1n {vdd})
rreset reset_source reset 50

* the bottom plates move the open top plate to about -15 mV, 20 mV and 780 mV in turn
vbottom bottom_source 0 pwl(0 0.8 33n 0.8 34n 0.3815 64n 0.3815 65n 0.8 78n 0.8 79n 0.4171
+ 109n 0.4171 110n 0 123n 0 124n 0.39)
rbottom bottom_source bottom 2

* switch on the array's top plate, with the bridge node reset as in conversion
* vsense carries exactly the current that leaves the top plate through the switch
xdut node vcm reset vdd 0 top_switch
vsense top node 0
xarray top mid bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom vcm 0 cdac
xmid mid vcm reset vdd 0 top_switch
xwire top 0 cparasitic c=4f

.control
set num_threads=1
save top vcm i(vsense)
tran 20p 190n

* charge lost in each 25 ns window
let low_charge = 1e30
let mid_charge = 1e30
let high_charge = 1e30
meas tran low_charge integ i(vsense) from=36n to=61n
meas tran mid_charge integ i(vsense) from=81n to=106n
meas tran high_charge integ i(vsense) from=126n to=151n
meas tran low_level find v(top) at=36n
meas tran mid_level find v(top) at=81n
meas tran high_level find v(top) at=126n
if low_charge < 1e29 & mid_charge < 1e29 & high_charge < 1e29
  let charge = 1e15 * max(max(abs(low_charge), abs(mid_charge)), abs(high_charge))
  echo "charge_fc = $&charge"
else
  echo "top_leak: a charge measurement failed"
end

* reset settling from 780 mV to one side's share of 0.1 code
let deviation = abs(v(top) - v(vcm))
let settled = 1e30
meas tran settled when deviation=38u cross=last
if settled < 1e29
  let settle = 1e9 * (settled - 152n)
  echo "settle_ns = $&settle"
else
  echo "top_leak: the settling measurement failed"
end
.endc
.end
