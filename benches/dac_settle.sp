* dac_switch settling of the 32-unit group on the real array, hold to up and hold to down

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

* controller lines, 50 ps edges as from the whole circuit's bridges, each through the output resistance of the
* macro port's driving cell into its route (benches/controller_lines.sp)
* the 32-unit group leaves hold for up at 25 ns and for down at 75 ns, and the top plate is reset before each step
.include $ROOT/benches/controller_lines.sp
vreset reset_source 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 55n 0 55.05n {vdd} 70n {vdd} 70.05n 0)
xreset reset_source reset drive_top_rst
vup up_source 0 pwl(0 0 25n 0 25.05n {vdd} 50n {vdd} 50.05n 0)
xup up_source up drive_up_p5
vdown_bar down_bar_source 0 pwl(0 {vdd} 75n {vdd} 75.05n 0)
xdown_bar down_bar_source down_bar drive_down_bar_p5
vhold_bar hold_bar_source 0 pwl(0 0 25n 0 25.05n {vdd} 50n {vdd} 50.05n 0 75n 0 75.05n {vdd})
xhold_bar hold_bar_source hold_bar drive_hold_bar_p5
* levels that never change here sit on the rails, where a line would carry no current
vlow low 0 0
vhigh high 0 {vdd}

* array with its switches, every group but the largest on hold
xarray top mid m5 m4 m3 m2 m1 m0 s l3 l2 l1 l0 vcm 0 cdac
xdecoupling vref vcm 0 decoupling
xm5 m5 up down_bar hold_bar vref vcm vdd 0 dac_switch size=32
xm4 m4 low high low vref vcm vdd 0 dac_switch size=16
xm3 m3 low high low vref vcm vdd 0 dac_switch size=8
xm2 m2 low high low vref vcm vdd 0 dac_switch size=4
xm1 m1 low high low vref vcm vdd 0 dac_switch size=2
xm0 m0 low high low vref vcm vdd 0 dac_switch size=1
xs s low high low vref vcm vdd 0 dac_switch size=1
xl3 l3 low high low vref vcm vdd 0 dac_switch size=8
xl2 l2 low high low vref vcm vdd 0 dac_switch size=4
xl1 l1 low high low vref vcm vdd 0 dac_switch size=2
xl0 l0 low high low vref vcm vdd 0 dac_switch size=1
xtop top vcm reset vdd 0 top_switch
xmid mid vcm reset vdd 0 top_switch

* comparator input, about 10 fF of inverted pmos gate
* the real comparator is left out because its input current in reset moves the top plate by tens of uV at 85 C
xinput vdd top vdd vdd sg13_lv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwire top 0 cparasitic c=4f

.control
set num_threads=1
save top
tran 10p 100n

* top plate 5 ns after each edge against its value 20 ns later
let up_settled = 1e30
let up_final = 1e30
let down_settled = 1e30
let down_final = 1e30
meas tran up_settled find v(top) at=30n
meas tran up_final find v(top) at=45n
meas tran down_settled find v(top) at=80n
meas tran down_final find v(top) at=95n
if up_settled < 1e29 & up_final < 1e29 & down_settled < 1e29 & down_final < 1e29
  let up_error = abs(up_settled - up_final)
  let down_error = abs(down_settled - down_final)
  let residue = max(up_error, down_error) / 0.38m
  echo "residue_codes = $&residue"
  let up_step = 1e3 * (up_final - down_final) / 2
  echo "step_mv = $&up_step"
else
  echo "dac_settle: a measurement failed"
end
.endc
.end
