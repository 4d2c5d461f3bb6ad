* top_switch leakage from an open top plate at three levels, reset settling, and the charge a plate loses while it floats in a conversion

* supplies, each through 100 nF of decoupling and 1 nH and 0.5 ohm of wire
vsupply vdd_board 0 {vdd}
rdd vdd_board vdd_bypass 2
cdd vdd_bypass 0 100n
ldd vdd_bypass vdd_wire 1n
rdd_wire vdd_wire vdd 0.5
vrefsource vref_source 0 {vref}
rref vref_source vref_bypass 2
cref vref_bypass 0 100n
lref vref_bypass vref_wire 1n
rref_wire vref_wire vref 0.5
vcmsource vcm_source 0 {vcm}
rcm vcm_source vcm_bypass 2
ccm vcm_bypass 0 100n
lcm vcm_bypass vcm_wire 1n
rcm_wire vcm_wire vcm 0.5

* reset from the controller, 50 ps edges as from the whole circuit's bridges, through the output resistance
* of the macro port's driving cell into its route (benches/controller_lines.sp)
.include $ROOT/benches/controller_lines.sp
vreset reset_source 0 pwl(0 {vdd} 30n {vdd} 30.05n 0 62n 0 62.05n {vdd} 75n {vdd} 75.05n 0
+ 107n 0 107.05n {vdd} 120n {vdd} 120.05n 0 152n 0 152.05n {vdd})
xreset reset_source reset drive_top_rst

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

* one top plate through a conversion, with everything that hangs on it
* the plate is released at 30 ns (the sampling edge), the comparator fires 11 times from 42.5 ns as in
* cycles 4 to 14, and after each decision the bottom plates halve the plate's distance from vcm, as the
* search does. the senses carry the currents that leave the plate into the reset switch, the comparator's
* input and the disabled staircase generator's output switch. after the last decision the plate is taken
* back to its starting level, so that the charge moved through the devices' own capacitance cancels and
* only the charge lost remains.
.subckt float_case top switch_node comparator_in staircase_out other other_in reset clock low vref vcm vdd b0=0.8 b1=0.4
vbottom bottom_source 0 pwl(0 {b0} 31n {b0} 31.2n {b1}
+ 48.85n {b1} 49.05n {b0+(b1-b0)/2} 61.35n {b0+(b1-b0)/2} 61.55n {b0+(b1-b0)/4}
+ 73.85n {b0+(b1-b0)/4} 74.05n {b0+(b1-b0)/8} 86.35n {b0+(b1-b0)/8} 86.55n {b0+(b1-b0)/16}
+ 98.85n {b0+(b1-b0)/16} 99.05n {b0+(b1-b0)/32} 111.35n {b0+(b1-b0)/32} 111.55n {b0+(b1-b0)/64}
+ 123.85n {b0+(b1-b0)/64} 124.05n {b0+(b1-b0)/128} 136.35n {b0+(b1-b0)/128} 136.55n {b0+(b1-b0)/256}
+ 148.85n {b0+(b1-b0)/256} 149.05n {b0+(b1-b0)/512} 161.35n {b0+(b1-b0)/512} 161.55n {b0+(b1-b0)/1024}
+ 173.9n {b0+(b1-b0)/1024} 174.1n {b1})
rbottom bottom_source bottom 2
xarray top mid bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom vcm 0 cdac
xmid mid vcm reset vdd 0 top_switch
xswitch switch_node vcm reset vdd 0 top_switch
xcomparator other_in comparator_in clock outp outn vdd 0 comparator
xstaircase staircase_out low low vref vcm vdd 0 staircase
xwire top 0 cparasitic c=4f
cload_p outp 0 5f
cload_n outn 0 5f

* the comparator's other input on a plate of the same size that stays near vcm. the comparator's tail
* kicks both inputs alike and keeps some of that charge from one decision to the next, so only the
* difference between the charges that the two inputs take moves a decision.
vother other_source 0 0.4
rother other_source other_bottom 2
xother other other_bottom cap_cmim w=40.7u l=40.7u
xother_reset other vcm reset vdd 0 top_switch
xother_wire other 0 cparasitic c=4f
.ends float_case

* each case on a top_rst line of its own, which it loads with three of the four reset switches that the macro's line carries
vfloat_reset float_reset_source 0 pwl(0 {vdd} 30n {vdd} 30.05n 0)
xfloat_reset_low float_reset_source float_reset_low drive_top_rst
xfloat_reset_mid float_reset_source float_reset_mid drive_top_rst
xfloat_reset_high float_reset_source float_reset_high drive_top_rst
vfloat_clock float_clock_source 0 pulse(0 {vdd} 42.5n 100p 100p 6.15n 12.5n 11)
rfloat_clock float_clock_source float_clock 50
vfloat_low float_low_source 0 0
rfloat_low float_low_source float_low 50

* the same three levels as above: -15 mV, 20 mV and 780 mV after release
xfloat_low top_low low_switch low_comparator low_staircase low_other low_other_comparator float_reset_low float_clock float_low vref vcm vdd float_case b0=0.8 b1=0.3815
vswitch_low top_low low_switch 0
vcomparator_low top_low low_comparator 0
vstaircase_low top_low low_staircase 0
vother_low low_other low_other_comparator 0
xfloat_mid top_mid mid_switch mid_comparator mid_staircase mid_other mid_other_comparator float_reset_mid float_clock float_low vref vcm vdd float_case b0=0.8 b1=0.4171
vswitch_mid top_mid mid_switch 0
vcomparator_mid top_mid mid_comparator 0
vstaircase_mid top_mid mid_staircase 0
vother_mid mid_other mid_other_comparator 0
xfloat_high top_high high_switch high_comparator high_staircase high_other high_other_comparator float_reset_high float_clock float_low vref vcm vdd float_case b0=0 b1=0.39
vswitch_high top_high high_switch 0
vcomparator_high top_high high_comparator 0
vstaircase_high top_high high_staircase 0
vother_high high_other high_other_comparator 0

* output latches start resolved
.ic v(xfloat_low.outp)={vdd} v(xfloat_low.outn)=0 v(xfloat_mid.outp)={vdd} v(xfloat_mid.outn)=0
.ic v(xfloat_high.outp)={vdd} v(xfloat_high.outn)=0

.control
set num_threads=1
save top vcm i(vsense) top_low top_mid top_high
+ i(vswitch_low) i(vcomparator_low) i(vstaircase_low) i(vswitch_mid) i(vcomparator_mid) i(vstaircase_mid)
+ i(vswitch_high) i(vcomparator_high) i(vstaircase_high) i(vother_low) i(vother_mid) i(vother_high)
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

* charge that leaves each floating plate over a conversion, the comparator's part against its other input
let float_failed = 0
let float_worst = 0
foreach level low mid high
  let switch_part = 1e30
  let comparator_part = 1e30
  let staircase_part = 1e30
  let other_part = 1e30
  let start_level = 1e30
  meas tran switch_part integ i(vswitch_$level) from=32n to=178n
  meas tran comparator_part integ i(vcomparator_$level) from=32n to=178n
  meas tran staircase_part integ i(vstaircase_$level) from=32n to=178n
  meas tran other_part integ i(vother_$level) from=32n to=178n
  meas tran start_level find v(top_$level) at=40n
  if switch_part > 1e29 | comparator_part > 1e29 | staircase_part > 1e29 | other_part > 1e29 | start_level > 1e29
    let float_failed = 1
  else
    let total = 1e15 * (switch_part + comparator_part - other_part + staircase_part)
    let switch_fc = 1e15 * switch_part
    let comparator_fc = 1e15 * (comparator_part - other_part)
    let staircase_fc = 1e15 * staircase_part
    echo "float case $level: plate $&start_level V, switch $&switch_fc fC, comparator $&comparator_fc fC, staircase $&staircase_fc fC, total $&total fC"
    let float_worst = max(float_worst, abs(total))
  end
end
if float_failed = 0
  echo "float_charge_fc = $&float_worst"
else
  echo "top_leak: a float-time measurement failed"
end
.endc
.end
