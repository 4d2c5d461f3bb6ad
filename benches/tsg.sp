staircase generator, 192 steps into the positive top plate

.param frame=200n

* supplies, each through 100 nF of decoupling and 1 nH and 0.5 ohm of wire
vvdd vdd_board 0 {vdd}
rvdd vdd_board vdd_bypass 2
cvdd vdd_bypass 0 100n
lvdd vdd_bypass vdd_wire 1n
rvdd_wire vdd_wire vdd 0.5
vvref vref_source 0 {vref}
rvref vref_source vref_bypass 2
cvref vref_bypass 0 100n
lvref vref_bypass vref_wire 1n
rvref_wire vref_wire vref 0.5
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm_bypass 2
cvcm vcm_bypass 0 100n
lvcm vcm_bypass vcm_wire 1n
rvcm_wire vcm_wire vcm 0.5

* controller lines, each through the output resistance of the macro port's driving cell into its route
.include $ROOT/benches/controller_lines.sp

* the comparator stays in reset, the state it is in whenever the top plate is sampled.
* clocked as in conversions it adds about +1.5 uv a frame through gate leakage, but at
* reltol 1e-4 each comparison also leaves an integration error of similar size, and the
* run would take two hours.
vclock clock_source 0 0
xclock clock_source clk drive_cmp_clk

* controller signals: enable from the start, one pulse through the whole of cycle 1 of every frame after the first
venable enable_source 0 pwl(0 0 1n 0 1.05n {vdd})
xenable enable_source enable drive_tsg_en
vpulse pulse_source 0 pulse(0 {vdd} {frame + 12.475n} 50p 50p 12.45n {frame})
xpulse pulse_source pulse drive_tsg_pulse
vreset reset_source 0 pwl(0 {vdd} 37.475n {vdd} 37.525n 0)
xreset reset_source reset drive_top_rst

xtsg top pulse enable vref vcm vdd 0 staircase
xdecoupling vref vcm 0 decoupling

* positive side as in calibration: top and bridge switches open, every bottom plate on vcm
xarray top mid m5 m4 m3 m2 m1 m0 s l3 l2 l1 l0 vcm 0 cdac
xtop top vcm reset vdd 0 top_switch
xmid mid vcm reset vdd 0 top_switch
xm5 m5 0 vdd 0 vref vcm vdd 0 dac_switch size=32
xm4 m4 0 vdd 0 vref vcm vdd 0 dac_switch size=16
xm3 m3 0 vdd 0 vref vcm vdd 0 dac_switch size=8
xm2 m2 0 vdd 0 vref vcm vdd 0 dac_switch size=4
xm1 m1 0 vdd 0 vref vcm vdd 0 dac_switch size=2
xm0 m0 0 vdd 0 vref vcm vdd 0 dac_switch size=1
xs s 0 vdd 0 vref vcm vdd 0 dac_switch size=1
xl3 l3 0 vdd 0 vref vcm vdd 0 dac_switch size=8
xl2 l2 0 vdd 0 vref vcm vdd 0 dac_switch size=4
xl1 l1 0 vdd 0 vref vcm vdd 0 dac_switch size=2
xl0 l0 0 vdd 0 vref vcm vdd 0 dac_switch size=1
xwire top 0 cparasitic c=4f

* comparator on the top plate, the other input on vcm, outputs into the controller bridge
xcomparator vcm top clk outp outn vdd 0 comparator
cloadp outp 0 5f
cloadn outn 0 5f
xmlpp bufp outp vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xmlpn bufp outp 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xmlnp bufn outn vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xmlnn bufn outn 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u

.control
set num_threads=1
save v(top)
let frame = 200n
let count = 192
let stop = (count + 1)*frame + 40n
tran 20n $&stop

* top plate at the start of every frame, before its pulse
linearize v(top)
let level = vector(count + 1)
let index = 0
while index <= count
  let level[index] = v(top)[(index + 1)*10]
  let index = index + 1
end
let valid = length(v(top)) gt (count + 1)*10

if valid
  let step = level[1,count] - level[0,count - 1]
  let step_min = 1e6*vecmin(step)
  let step_max = 1e6*vecmax(step)
  let span = 1e3*(level[count] - level[0])
  echo "step_min_uv = $&step_min"
  echo "step_max_uv = $&step_max"
  echo "span_mv = $&span"
else
  echo "tsg: the run stopped before the last frame"
end
.endc

.end
