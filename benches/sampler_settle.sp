* sampler settling with a full-scale step at the start of tracking, and device stress

* supplies, references through 100 nF of decoupling and 1 nH and 0.5 ohm of wire
vsupply vdd 0 {vdd}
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

* input through 1 kohm, stepping as tracking starts: up from ground, then down from vref
vinput input_source 0 pwl(0 0 10n 0 10.1n 0.8 85n 0.8 85.1n 0)
rinput input_source vin 1k

* controller logic, 80 MHz frame timing, 100 ps edges through 50 ohm
* cycle 15 starts at 10 ns and 85 ns, the top plate opens 50 ns later and tracking ends half a cycle after that
vpre pre_source 0 pwl(0 0 10n 0 10.1n {vdd} 16.25n {vdd} 16.35n 0 85n 0 85.1n {vdd} 91.25n {vdd} 91.35n 0)
rpre pre_source pre 50
vtrack track_source 0 pwl(0 0 16.25n 0 16.35n {vdd} 66.25n {vdd} 66.35n 0 91.25n 0 91.35n {vdd} 141.25n {vdd} 141.35n 0)
rtrack track_source track 50
vreset reset_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 60n {vdd} 60.1n 0 85n 0 85.1n {vdd} 135n {vdd} 135.1n 0)
rreset reset_source reset 50
vdown down_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rdown down_source down 50
vhold hold_source 0 pwl(0 0 66.25n 0 66.35n {vdd} 75n {vdd} 75.1n 0 141.25n 0 141.35n {vdd})
rhold hold_source hold 50
vup up_source 0 pwl(0 0 75n 0 75.1n {vdd} 85n {vdd} 85.1n 0)
rup up_source up 50
vlow low_source 0 0
rlow low_source low 50
vhigh high_source 0 {vdd}
rhigh high_source high 50

* one side: sampler, array, bottom-plate and top-plate switches
xdut vin pre track low s m5 m4 m3 m2 m1 m0 vdd 0 sampler
xarray top mid m5 m4 m3 m2 m1 m0 s l3 l2 l1 l0 vcm 0 cdac
xm5 m5 up down hold vref vcm vdd 0 dac_switch size=32
xm4 m4 up down hold vref vcm vdd 0 dac_switch size=16
xm3 m3 up down hold vref vcm vdd 0 dac_switch size=8
xm2 m2 up down hold vref vcm vdd 0 dac_switch size=4
xm1 m1 up down hold vref vcm vdd 0 dac_switch size=2
xm0 m0 up down hold vref vcm vdd 0 dac_switch size=1
xs s up down hold vref vcm vdd 0 dac_switch size=1
xl3 l3 low low high vref vcm vdd 0 dac_switch size=8
xl2 l2 low low high vref vcm vdd 0 dac_switch size=4
xl1 l1 low low high vref vcm vdd 0 dac_switch size=2
xl0 l0 low low high vref vcm vdd 0 dac_switch size=1
xtop top vcm reset vdd 0 top_switch
xmid mid vcm reset vdd 0 top_switch

* comparator input, about 10 fF of inverted pmos gate
xinput vdd top vdd vdd sg13_lv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwire top 0 cparasitic c=4f

.control
set num_threads=1
save input_source top vcm low m0 m1 m2 m3 m4 m5 pre s track vdd vin xdut.boost xdut.cb xdut.delay_bar
+ xdut.delayed xdut.gate xdut.ground_bar xdut.ground_gate xdut.ground_stack xdut.idle_bar xdut.idle_stack
+ xdut.lock xdut.pd_bar xdut.pre_bar xdut.pre_on xdut.pre_stack xdut.refill xdut.release xdut.track_bar
+ xdut.track_on xdut.track_stack
tran 10p 150n

* plates against the source at the moment the top plate opens
let error = 0
let sampled_error = 0
let failed = 0
foreach plate m5 m4 m3 m2 m1 m0 s
  foreach instant 59.95n 134.95n
    let plate_level = 1e30
    let top_level = 1e30
    let input_level = 1e30
    let vcm_level = 1e30
    meas tran plate_level find v($plate) at=$instant
    meas tran top_level find v(top) at=$instant
    meas tran input_level find v(input_source) at=$instant
    meas tran vcm_level find v(vcm) at=$instant
    if plate_level > 1e29 | top_level > 1e29 | input_level > 1e29 | vcm_level > 1e29
      let failed = 1
    end
    let error = max(error, abs(plate_level - input_level))
    let sampled_error = max(sampled_error, abs(plate_level - top_level - input_level + vcm_level))
  end
end

* largest voltage across any terminal pair of any sampler device
let stress = 0
let stress = max(stress, vecmax(abs(0 - v(low))))
let stress = max(stress, vecmax(abs(0 - v(pre))))
let stress = max(stress, vecmax(abs(0 - v(track))))
let stress = max(stress, vecmax(abs(0 - v(vdd))))
let stress = max(stress, vecmax(abs(0 - v(xdut.cb))))
let stress = max(stress, vecmax(abs(0 - v(xdut.delay_bar))))
let stress = max(stress, vecmax(abs(0 - v(xdut.delayed))))
let stress = max(stress, vecmax(abs(0 - v(xdut.ground_bar))))
let stress = max(stress, vecmax(abs(0 - v(xdut.ground_gate))))
let stress = max(stress, vecmax(abs(0 - v(xdut.idle_stack))))
let stress = max(stress, vecmax(abs(0 - v(xdut.pd_bar))))
let stress = max(stress, vecmax(abs(0 - v(xdut.pre_bar))))
let stress = max(stress, vecmax(abs(0 - v(xdut.pre_on))))
let stress = max(stress, vecmax(abs(0 - v(xdut.pre_stack))))
let stress = max(stress, vecmax(abs(0 - v(xdut.track_bar))))
let stress = max(stress, vecmax(abs(0 - v(xdut.track_on))))
let stress = max(stress, vecmax(abs(0 - v(xdut.track_stack))))
let stress = max(stress, vecmax(abs(v(low) - v(vdd))))
let stress = max(stress, vecmax(abs(v(low) - v(xdut.pd_bar))))
let stress = max(stress, vecmax(abs(v(m0) - v(vin))))
let stress = max(stress, vecmax(abs(v(m0) - v(xdut.gate))))
let stress = max(stress, vecmax(abs(v(m0) - v(xdut.pre_bar))))
let stress = max(stress, vecmax(abs(v(m0) - v(xdut.pre_on))))
let stress = max(stress, vecmax(abs(v(m1) - v(vin))))
let stress = max(stress, vecmax(abs(v(m1) - v(xdut.gate))))
let stress = max(stress, vecmax(abs(v(m1) - v(xdut.pre_bar))))
let stress = max(stress, vecmax(abs(v(m1) - v(xdut.pre_on))))
let stress = max(stress, vecmax(abs(v(m2) - v(vin))))
let stress = max(stress, vecmax(abs(v(m2) - v(xdut.gate))))
let stress = max(stress, vecmax(abs(v(m2) - v(xdut.pre_bar))))
let stress = max(stress, vecmax(abs(v(m2) - v(xdut.pre_on))))
let stress = max(stress, vecmax(abs(v(m3) - v(vin))))
let stress = max(stress, vecmax(abs(v(m3) - v(xdut.gate))))
let stress = max(stress, vecmax(abs(v(m3) - v(xdut.pre_bar))))
let stress = max(stress, vecmax(abs(v(m3) - v(xdut.pre_on))))
let stress = max(stress, vecmax(abs(v(m4) - v(vin))))
let stress = max(stress, vecmax(abs(v(m4) - v(xdut.gate))))
let stress = max(stress, vecmax(abs(v(m4) - v(xdut.pre_bar))))
let stress = max(stress, vecmax(abs(v(m4) - v(xdut.pre_on))))
let stress = max(stress, vecmax(abs(v(m5) - v(vin))))
let stress = max(stress, vecmax(abs(v(m5) - v(xdut.gate))))
let stress = max(stress, vecmax(abs(v(m5) - v(xdut.pre_bar))))
let stress = max(stress, vecmax(abs(v(m5) - v(xdut.pre_on))))
let stress = max(stress, vecmax(abs(v(pre) - v(vdd))))
let stress = max(stress, vecmax(abs(v(pre) - v(xdut.pre_bar))))
let stress = max(stress, vecmax(abs(v(pre) - v(xdut.pre_stack))))
let stress = max(stress, vecmax(abs(v(s) - v(vin))))
let stress = max(stress, vecmax(abs(v(s) - v(xdut.gate))))
let stress = max(stress, vecmax(abs(v(s) - v(xdut.pre_bar))))
let stress = max(stress, vecmax(abs(v(s) - v(xdut.pre_on))))
let stress = max(stress, vecmax(abs(v(track) - v(vdd))))
let stress = max(stress, vecmax(abs(v(track) - v(xdut.track_bar))))
let stress = max(stress, vecmax(abs(v(track) - v(xdut.track_stack))))
let stress = max(stress, vecmax(abs(v(vdd) - v(xdut.delay_bar))))
let stress = max(stress, vecmax(abs(v(vdd) - v(xdut.delayed))))
let stress = max(stress, vecmax(abs(v(vdd) - v(xdut.gate))))
let stress = max(stress, vecmax(abs(v(vdd) - v(xdut.ground_bar))))
let stress = max(stress, vecmax(abs(v(vdd) - v(xdut.ground_gate))))
let stress = max(stress, vecmax(abs(v(vdd) - v(xdut.ground_stack))))
let stress = max(stress, vecmax(abs(v(vdd) - v(xdut.idle_bar))))
let stress = max(stress, vecmax(abs(v(vdd) - v(xdut.lock))))
let stress = max(stress, vecmax(abs(v(vdd) - v(xdut.pd_bar))))
let stress = max(stress, vecmax(abs(v(vdd) - v(xdut.pre_bar))))
let stress = max(stress, vecmax(abs(v(vdd) - v(xdut.pre_on))))
let stress = max(stress, vecmax(abs(v(vdd) - v(xdut.refill))))
let stress = max(stress, vecmax(abs(v(vdd) - v(xdut.release))))
let stress = max(stress, vecmax(abs(v(vdd) - v(xdut.track_bar))))
let stress = max(stress, vecmax(abs(v(vdd) - v(xdut.track_on))))
let stress = max(stress, vecmax(abs(v(vin) - v(xdut.cb))))
let stress = max(stress, vecmax(abs(v(vin) - v(xdut.gate))))
let stress = max(stress, vecmax(abs(v(vin) - v(xdut.pre_bar))))
let stress = max(stress, vecmax(abs(v(vin) - v(xdut.pre_on))))
let stress = max(stress, vecmax(abs(v(xdut.boost) - v(xdut.gate))))
let stress = max(stress, vecmax(abs(v(xdut.boost) - v(xdut.lock))))
let stress = max(stress, vecmax(abs(v(xdut.boost) - v(xdut.refill))))
let stress = max(stress, vecmax(abs(v(xdut.cb) - v(xdut.gate))))
let stress = max(stress, vecmax(abs(v(xdut.cb) - v(xdut.ground_gate))))
let stress = max(stress, vecmax(abs(v(xdut.cb) - v(xdut.lock))))
let stress = max(stress, vecmax(abs(v(xdut.cb) - v(xdut.release))))
let stress = max(stress, vecmax(abs(v(xdut.cb) - v(xdut.track_bar))))
let stress = max(stress, vecmax(abs(v(xdut.cb) - v(xdut.track_on))))
let stress = max(stress, vecmax(abs(v(xdut.delay_bar) - v(xdut.delayed))))
let stress = max(stress, vecmax(abs(v(xdut.delay_bar) - v(xdut.track_bar))))
let stress = max(stress, vecmax(abs(v(xdut.delayed) - v(xdut.ground_bar))))
let stress = max(stress, vecmax(abs(v(xdut.delayed) - v(xdut.ground_stack))))
let stress = max(stress, vecmax(abs(v(xdut.delayed) - v(xdut.idle_bar))))
let stress = max(stress, vecmax(abs(v(xdut.delayed) - v(xdut.idle_stack))))
let stress = max(stress, vecmax(abs(v(xdut.gate) - v(xdut.lock))))
let stress = max(stress, vecmax(abs(v(xdut.gate) - v(xdut.refill))))
let stress = max(stress, vecmax(abs(v(xdut.gate) - v(xdut.release))))
let stress = max(stress, vecmax(abs(v(xdut.ground_bar) - v(xdut.ground_gate))))
let stress = max(stress, vecmax(abs(v(xdut.ground_bar) - v(xdut.ground_stack))))
let stress = max(stress, vecmax(abs(v(xdut.ground_bar) - v(xdut.track_bar))))
let stress = max(stress, vecmax(abs(v(xdut.ground_stack) - v(xdut.track_bar))))
let stress = max(stress, vecmax(abs(v(xdut.idle_bar) - v(xdut.idle_stack))))
let stress = max(stress, vecmax(abs(v(xdut.idle_bar) - v(xdut.lock))))
let stress = max(stress, vecmax(abs(v(xdut.idle_bar) - v(xdut.track_bar))))
let stress = max(stress, vecmax(abs(v(xdut.idle_stack) - v(xdut.track_bar))))
let stress = max(stress, vecmax(abs(v(xdut.lock) - v(xdut.track_on))))
let stress = max(stress, vecmax(abs(v(xdut.pd_bar) - v(xdut.pre_bar))))
let stress = max(stress, vecmax(abs(v(xdut.pd_bar) - v(xdut.pre_stack))))
let stress = max(stress, vecmax(abs(v(xdut.pd_bar) - v(xdut.track_bar))))
let stress = max(stress, vecmax(abs(v(xdut.pd_bar) - v(xdut.track_stack))))
let stress = max(stress, vecmax(abs(v(xdut.pre_bar) - v(xdut.pre_on))))
let stress = max(stress, vecmax(abs(v(xdut.pre_bar) - v(xdut.pre_stack))))
let stress = max(stress, vecmax(abs(v(xdut.refill) - v(xdut.track_on))))
let stress = max(stress, vecmax(abs(v(xdut.release) - v(xdut.track_bar))))
let stress = max(stress, vecmax(abs(v(xdut.release) - v(xdut.track_on))))
let stress = max(stress, vecmax(abs(v(xdut.track_bar) - v(xdut.track_on))))
let stress = max(stress, vecmax(abs(v(xdut.track_bar) - v(xdut.track_stack))))

if failed = 0
  let error_uv = 1e6 * error
  let sampled_error_uv = 1e6 * sampled_error
  echo "error_uv = $&error_uv"
  echo "sampled_error_uv = $&sampled_error_uv"
else
  echo "sampler_settle: a level measurement failed"
end
echo "stress_v = $&stress"
.endc
.end
