comparator offset, slow differential ramp from a resistive source and on floating top plates

.param period=12.5n
.param ramp_start=50n
.param ramp_cycles=20
.param ramp_stop={ramp_start + ramp_cycles*period}
.param ramp_center=0
.param ramp_span=40m
.param source_link=1m
.param plate_link=1e15
.param reset_level=0

* supplies, vdd and vcm each through 100 nF of decoupling and 1 nH and 0.5 ohm of wire
vvdd vdd_board 0 {vdd}
rvdd vdd_board vdd_bypass 2
cvdd vdd_bypass 0 100n
lvdd vdd_bypass vdd_wire 1n
rvdd_wire vdd_wire vdd 0.5
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm_bypass 2
cvcm vcm_bypass 0 100n
lvcm vcm_bypass vcm_wire 1n
rvcm_wire vcm_wire vcm 0.5

* controller lines, 50 ps edges as from the whole circuit's bridges, each through the output resistance of the
* macro port's driving cell into its route (benches/controller_lines.sp)
.include $ROOT/benches/controller_lines.sp
vclock clock_source 0 pulse(0 {vdd} 6.25n 50p 50p 6.2n {period})
xclock clock_source clk drive_cmp_clk

* differential ramp around vcm, which starts after the top plates are released at 40 ns
vinp inp_source 0 pwl(0 {vcm} 45n {vcm} 46n {vcm + (ramp_center - ramp_span/2)/2} {ramp_start} {vcm + (ramp_center - ramp_span/2)/2}
+ {ramp_stop} {vcm + (ramp_center + ramp_span/2)/2})
vinn inn_source 0 pwl(0 {vcm} 45n {vcm} 46n {vcm - (ramp_center - ramp_span/2)/2} {ramp_start} {vcm - (ramp_center - ramp_span/2)/2}
+ {ramp_stop} {vcm - (ramp_center + ramp_span/2)/2})

* each case cuts the other's path with 1e15 ohm, so that one comparator instance,
* with one mismatch draw, is measured in both

* resistive case, each side through 1 kohm of rppd
rsourcep inp_source inp_rppd {source_link}
rsourcen inn_source inn_rppd {source_link}
xrinp inp_rppd inp 0 rppd w=1u l=3.7u
xrinn inn_rppd inn 0 rppd w=1u l=3.7u

* top-plate case: each input on the array's total capacitance, reset to vcm and then
* moved by its bottom plate, so that the comparator's kickback stays on the plate
rplatep inp_source botp {plate_link}
rplaten inn_source botn {plate_link}
xplatep inp botp cap_cmim w=40.7u l=40.7u $ 2.49 pf: 64 sampling units and the bridge branch
xplaten inn botn cap_cmim w=40.7u l=40.7u $ same as xplatep
xresetp inp vcm reset vdd 0 top_switch
xresetn inn vcm reset vdd 0 top_switch
xwirep inp 0 cparasitic c=4f
xwiren inn 0 cparasitic c=4f
vreset reset_source 0 pwl(0 {reset_level*vdd} 40n {reset_level*vdd} 40.05n 0)
xreset reset_source reset drive_top_rst

xdut inp inn clk outp outn vdd 0 comparator

* controller input bridge on each output
cloadp outp 0 5f
cloadn outn 0 5f
xmlpp bufp outp vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xmlpn bufp outp 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xmlnp bufn outn vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xmlnn bufn outn 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u

.control
set num_threads=1
save v(outp) v(vdd) v(inp) v(inn)

* timing must match the ramp parameters above
let period = 12.5n
let first_edge = 6.25n
let ramp_start = 50n
let cycles = 20
let ramp_stop = ramp_start + cycles*period
let spans = vector(2)
let spans[0] = 40m
let spans[1] = 4m

* vectors that must outlive each pass's plot
let center = 0
let found = 0
let pass = 0
let trip = 0

* case 0 on the resistive source, case 1 on the top plates
let case = 0
while case < 2
  if case = 0
    alterparam source_link = 1m
    alterparam plate_link = 1e15
    alterparam reset_level = 0
  else
    alterparam source_link = 1e15
    alterparam plate_link = 1m
    alterparam reset_level = 1
  end

  * coarse pass over 40 mV, then a fine pass of 4 mV around its trip point
  let center = 0
  let found = 0
  let pass = 0
  while pass < 2
    let span = spans[pass]
    alterparam ramp_center = $&center
    alterparam ramp_span = $&span
    reset
    tran 100p $&ramp_stop
    let supply = v(vdd)[length(v(vdd)) - 1]
    let threshold = supply/2
    let first_high = -1
    meas tran first_high when v(outp)=$&threshold rise=1 from=$&ramp_start
    if first_high > ramp_start + period
      * the decision was taken at the last rising clock edge before outp rose
      let edge = first_edge + period*floor((first_high - first_edge)/period)
      let step = spans[pass]/cycles
      let center = center - spans[pass]/2 + spans[pass]*(edge + 50p - ramp_start)/(ramp_stop - ramp_start) - step/2

      * the trip point lies between the plate voltages at this edge and the one before
      let difference = v(inp) - v(inn)
      let high_difference = 1e30
      let low_difference = 1e30
      let low_edge = edge - period
      meas tran high_difference find difference at=$&edge
      meas tran low_difference find difference at=$&low_edge
      if high_difference < 1e29 & low_difference < 1e29
        let trip = (high_difference + low_difference)/2
        let found = found + 1
      end
    end
    destroy all
    let pass = pass + 1
  end

  if found = 2
    let offset = 1000*trip
    if case = 0
      echo "offset_resistive_mv = $&offset"
    else
      echo "offset_mv = $&offset"
    end
  else
    echo "offset: case $&case, outp did not rise within the ramp or a plate measurement failed"
  end
  let case = case + 1
end
.endc

.end
