comparator offset, slow differential ramp

.param period=12.5n
.param ramp_start=50n
.param ramp_cycles=40
.param ramp_stop={ramp_start + ramp_cycles*period}
.param ramp_center=0
.param ramp_span=40m

* supply and clock
vvdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 6.25n 100p 100p 6.15n {period})
rclock clock_source clk 50

* differential ramp around vcm, each side through 1 kohm of rppd
vinp inp_source 0 pwl(0 {vcm + (ramp_center - ramp_span/2)/2} {ramp_start} {vcm + (ramp_center - ramp_span/2)/2}
+ {ramp_stop} {vcm + (ramp_center + ramp_span/2)/2})
vinn inn_source 0 pwl(0 {vcm - (ramp_center - ramp_span/2)/2} {ramp_start} {vcm - (ramp_center - ramp_span/2)/2}
+ {ramp_stop} {vcm - (ramp_center + ramp_span/2)/2})
xrinp inp_source inp 0 rppd w=1u l=3.7u
xrinn inn_source inn 0 rppd w=1u l=3.7u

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
save v(outp) v(vdd)

* timing must match the ramp parameters above
let period = 12.5n
let ramp_start = 50n
let ramp_stop = ramp_start + 40*period
let spans = vector(2)
let spans[0] = 40m
let spans[1] = 2m
let center = 0
let found = 0

* coarse pass over 40 mV, then a fine pass of 2 mV around its trip point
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
  if first_high > ramp_start
    * the decision was taken at the last rising clock edge before outp rose
    let edge = 6.25n + 50p + period*floor((first_high - 6.25n)/period)
    let step = spans[pass]/40
    let center = center - spans[pass]/2 + spans[pass]*(edge - ramp_start)/(ramp_stop - ramp_start) - step/2
    let found = found + 1
  end
  destroy all
  let pass = pass + 1
end

if found = 2
  let offset = 1000*center
  echo "offset_mv = $&offset"
else
  echo "offset: outp did not rise within the ramp"
end
.endc

.end
