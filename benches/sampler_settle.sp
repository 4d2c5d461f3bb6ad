* sampler settling with a full-scale step at the start of tracking, and device stress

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

* input through 1 kohm, stepping as tracking starts: up from ground, then down from vref
vinput input_source 0 pwl(0 0 10n 0 10.1n 0.8 85n 0.8 85.1n 0)
rinput input_source vin 1k

* controller lines, 80 MHz frame timing, 50 ps edges as from the whole circuit's bridges, each through the
* output resistance of the macro port's driving cell into its route (benches/controller_lines.sp)
* cycle 15 starts at 10 ns and 85 ns, the top plate opens 50 ns later and tracking ends half a cycle after that
.include $ROOT/benches/controller_lines.sp
vpre pre_source 0 pwl(0 0 10n 0 10.05n {vdd} 16.25n {vdd} 16.3n 0 85n 0 85.05n {vdd} 91.25n {vdd} 91.3n 0)
xpre pre_source pre drive_pre
vtrack track_source 0 pwl(0 0 16.25n 0 16.3n {vdd} 66.25n {vdd} 66.3n 0 91.25n 0 91.3n {vdd} 141.25n {vdd} 141.3n 0)
xtrack track_source track drive_track
vreset reset_source 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 10n 0 10.05n {vdd} 60n {vdd} 60.05n 0 85n 0 85.05n {vdd} 135n {vdd} 135.05n 0)
xreset reset_source reset drive_top_rst
vdown_bar down_bar_source 0 pwl(0 0 10n 0 10.05n {vdd})
vhold_bar hold_bar_source 0 pwl(0 {vdd} 66.25n {vdd} 66.3n 0 75n 0 75.05n {vdd} 141.25n {vdd} 141.3n 0)
vup up_source 0 pwl(0 0 75n 0 75.05n {vdd} 85n {vdd} 85.05n 0)
* each switching group on lines of its own, as in the macro
xup_p5 up_source up_p5 drive_up_p5
xup_p4 up_source up_p4 drive_up_p4
xup_p3 up_source up_p3 drive_up_p3
xup_p2 up_source up_p2 drive_up_p2
xup_p1 up_source up_p1 drive_up_p1
xup_p0 up_source up_p0 drive_up_p0
xup_p6 up_source up_p6 drive_up_p6
xdown_bar_p5 down_bar_source down_bar_p5 drive_down_bar_p5
xdown_bar_p4 down_bar_source down_bar_p4 drive_down_bar_p4
xdown_bar_p3 down_bar_source down_bar_p3 drive_down_bar_p3
xdown_bar_p2 down_bar_source down_bar_p2 drive_down_bar_p2
xdown_bar_p1 down_bar_source down_bar_p1 drive_down_bar_p1
xdown_bar_p0 down_bar_source down_bar_p0 drive_down_bar_p0
xdown_bar_p6 down_bar_source down_bar_p6 drive_down_bar_p6
xhold_bar_p5 hold_bar_source hold_bar_p5 drive_hold_bar_p5
xhold_bar_p4 hold_bar_source hold_bar_p4 drive_hold_bar_p4
xhold_bar_p3 hold_bar_source hold_bar_p3 drive_hold_bar_p3
xhold_bar_p2 hold_bar_source hold_bar_p2 drive_hold_bar_p2
xhold_bar_p1 hold_bar_source hold_bar_p1 drive_hold_bar_p1
xhold_bar_p0 hold_bar_source hold_bar_p0 drive_hold_bar_p0
xhold_bar_p6 hold_bar_source hold_bar_p6 drive_hold_bar_p6
* levels that never change here sit on the rails, where a line would carry no current
vlow low 0 0
vhigh high 0 {vdd}

* one side: sampler, array, bottom-plate and top-plate switches
xdut vin pre track low s m5 m4 m3 m2 m1 m0 vdd 0 sampler
xarray top mid m5 m4 m3 m2 m1 m0 s l3 l2 l1 l0 vcm 0 cdac
xdecoupling vref vcm 0 decoupling
xm5 m5 up_p5 down_bar_p5 hold_bar_p5 vref vcm vdd 0 dac_switch size=32
xm4 m4 up_p4 down_bar_p4 hold_bar_p4 vref vcm vdd 0 dac_switch size=16
xm3 m3 up_p3 down_bar_p3 hold_bar_p3 vref vcm vdd 0 dac_switch size=8
xm2 m2 up_p2 down_bar_p2 hold_bar_p2 vref vcm vdd 0 dac_switch size=4
xm1 m1 up_p1 down_bar_p1 hold_bar_p1 vref vcm vdd 0 dac_switch size=2
xm0 m0 up_p0 down_bar_p0 hold_bar_p0 vref vcm vdd 0 dac_switch size=1
xs s up_p6 down_bar_p6 hold_bar_p6 vref vcm vdd 0 dac_switch size=1
xl3 l3 low high low vref vcm vdd 0 dac_switch size=8
xl2 l2 low high low vref vcm vdd 0 dac_switch size=4
xl1 l1 low high low vref vcm vdd 0 dac_switch size=2
xl0 l0 low high low vref vcm vdd 0 dac_switch size=1
xtop top vcm reset vdd 0 top_switch
xmid mid vcm reset vdd 0 top_switch

* comparator input, about 10 fF of inverted pmos gate
xinput vdd top vdd vdd sg13_lv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwire top 0 cparasitic c=4f

.control
set num_threads=1
save input_source top vcm
* sampler nodes, written by python3 -m hibsar.stress from the sampler's netlist
save low m0 m1 m2 m3 m4 m5 pre s track vdd vin xdut.boost xdut.cb xdut.delay_bar xdut.delayed xdut.gate xdut.ground_bar xdut.ground_gate xdut.ground_stack xdut.idle_bar xdut.idle_stack xdut.lock xdut.pd_bar xdut.pre_bar xdut.pre_on xdut.pre_stack xdut.refill xdut.release xdut.track_bar xdut.track_on xdut.track_stack
* end of written lines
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

* every terminal pair of every sampler device, and every junction's reverse bias
* stress pairs, written by python3 -m hibsar.stress from the sampler's netlist
let stress_pairs = vector(137) * 0 - 1e30
let stress_pairs[0] = vecmax(abs(v(low) - v(xdut.pd_bar)))
let stress_pairs[1] = vecmax(abs(v(xdut.pd_bar) - v(vdd)))
let stress_pairs[2] = vecmax(abs(v(low) - v(vdd)))
let stress_pairs[3] = vecmax(abs(v(xdut.pd_bar)))
let stress_pairs[4] = vecmax(abs(v(low)))
let stress_pairs[5] = vecmax(abs(v(track) - v(xdut.track_bar)))
let stress_pairs[6] = vecmax(abs(v(xdut.track_bar) - v(vdd)))
let stress_pairs[7] = vecmax(abs(v(track) - v(vdd)))
let stress_pairs[8] = vecmax(abs(v(xdut.pd_bar) - v(xdut.track_bar)))
let stress_pairs[9] = vecmax(abs(v(xdut.track_bar) - v(xdut.track_stack)))
let stress_pairs[10] = vecmax(abs(v(xdut.track_bar)))
let stress_pairs[11] = vecmax(abs(v(track) - v(xdut.track_stack)))
let stress_pairs[12] = vecmax(abs(v(track)))
let stress_pairs[13] = vecmax(abs(v(xdut.track_stack)))
let stress_pairs[14] = vecmax(abs(v(xdut.pd_bar) - v(xdut.track_stack)))
let stress_pairs[15] = vecmax(abs(v(xdut.track_bar) - v(xdut.track_on)))
let stress_pairs[16] = vecmax(abs(v(xdut.track_on) - v(vdd)))
let stress_pairs[17] = vecmax(abs(v(xdut.track_on)))
let stress_pairs[18] = vecmax(abs(v(pre) - v(xdut.pre_bar)))
let stress_pairs[19] = vecmax(abs(v(xdut.pre_bar) - v(vdd)))
let stress_pairs[20] = vecmax(abs(v(pre) - v(vdd)))
let stress_pairs[21] = vecmax(abs(v(xdut.pd_bar) - v(xdut.pre_bar)))
let stress_pairs[22] = vecmax(abs(v(xdut.pre_bar) - v(xdut.pre_stack)))
let stress_pairs[23] = vecmax(abs(v(xdut.pre_bar)))
let stress_pairs[24] = vecmax(abs(v(pre) - v(xdut.pre_stack)))
let stress_pairs[25] = vecmax(abs(v(pre)))
let stress_pairs[26] = vecmax(abs(v(xdut.pre_stack)))
let stress_pairs[27] = vecmax(abs(v(xdut.pd_bar) - v(xdut.pre_stack)))
let stress_pairs[28] = vecmax(abs(v(xdut.pre_bar) - v(xdut.pre_on)))
let stress_pairs[29] = vecmax(abs(v(xdut.pre_on) - v(vdd)))
let stress_pairs[30] = vecmax(abs(v(xdut.pre_on)))
let stress_pairs[31] = vecmax(abs(v(xdut.delay_bar) - v(xdut.track_bar)))
let stress_pairs[32] = vecmax(abs(v(xdut.delay_bar) - v(vdd)))
let stress_pairs[33] = vecmax(abs(v(xdut.delay_bar)))
let stress_pairs[34] = vecmax(abs(v(xdut.delay_bar) - v(xdut.delayed)))
let stress_pairs[35] = vecmax(abs(v(xdut.delayed) - v(vdd)))
let stress_pairs[36] = vecmax(abs(v(xdut.delayed)))
let stress_pairs[37] = vecmax(abs(v(xdut.ground_stack) - v(xdut.track_bar)))
let stress_pairs[38] = vecmax(abs(v(xdut.ground_stack) - v(vdd)))
let stress_pairs[39] = vecmax(abs(v(xdut.delayed) - v(xdut.ground_bar)))
let stress_pairs[40] = vecmax(abs(v(xdut.ground_bar) - v(xdut.ground_stack)))
let stress_pairs[41] = vecmax(abs(v(xdut.ground_bar) - v(vdd)))
let stress_pairs[42] = vecmax(abs(v(xdut.delayed) - v(xdut.ground_stack)))
let stress_pairs[43] = vecmax(abs(v(xdut.ground_bar) - v(xdut.track_bar)))
let stress_pairs[44] = vecmax(abs(v(xdut.ground_bar)))
let stress_pairs[45] = vecmax(abs(v(xdut.ground_bar) - v(xdut.ground_gate)))
let stress_pairs[46] = vecmax(abs(v(xdut.ground_gate) - v(vdd)))
let stress_pairs[47] = vecmax(abs(v(xdut.ground_gate)))
let stress_pairs[48] = vecmax(abs(v(xdut.idle_bar) - v(xdut.track_bar)))
let stress_pairs[49] = vecmax(abs(v(xdut.idle_bar) - v(vdd)))
let stress_pairs[50] = vecmax(abs(v(xdut.delayed) - v(xdut.idle_bar)))
let stress_pairs[51] = vecmax(abs(v(xdut.idle_bar) - v(xdut.idle_stack)))
let stress_pairs[52] = vecmax(abs(v(xdut.idle_bar)))
let stress_pairs[53] = vecmax(abs(v(xdut.delayed) - v(xdut.idle_stack)))
let stress_pairs[54] = vecmax(abs(v(xdut.idle_stack)))
let stress_pairs[55] = vecmax(abs(v(xdut.idle_stack) - v(xdut.track_bar)))
let stress_pairs[56] = vecmax(abs(v(xdut.boost) - v(xdut.cb)))
let stress_pairs[57] = vecmax(abs(v(xdut.boost) - v(xdut.gate)))
let stress_pairs[58] = vecmax(abs(v(xdut.boost) - v(xdut.refill)))
let stress_pairs[59] = vecmax(abs(v(xdut.gate) - v(xdut.refill)))
let stress_pairs[60] = vecmax(abs(v(xdut.refill) - v(xdut.track_on)))
let stress_pairs[61] = vecmax(abs(v(xdut.refill) - v(vdd)))
let stress_pairs[62] = vecmax(abs(v(xdut.gate) - v(xdut.lock)))
let stress_pairs[63] = vecmax(abs(v(xdut.boost) - v(xdut.lock)))
let stress_pairs[64] = vecmax(abs(v(xdut.idle_bar) - v(xdut.lock)))
let stress_pairs[65] = vecmax(abs(v(xdut.lock) - v(vdd)))
let stress_pairs[66] = vecmax(abs(v(xdut.lock) - v(xdut.track_on)))
let stress_pairs[67] = vecmax(abs(v(xdut.cb) - v(xdut.lock)))
let stress_pairs[68] = vecmax(abs(v(xdut.cb) - v(xdut.track_on)))
let stress_pairs[69] = vecmax(abs(v(xdut.cb) - v(xdut.gate)))
let stress_pairs[70] = vecmax(abs(v(xdut.cb) - v(vin)))
let stress_pairs[71] = vecmax(abs(v(xdut.gate) - v(vin)))
let stress_pairs[72] = vecmax(abs(v(xdut.cb) - v(xdut.ground_gate)))
let stress_pairs[73] = vecmax(abs(v(xdut.cb)))
let stress_pairs[74] = vecmax(abs(v(xdut.gate) - v(vdd)))
let stress_pairs[75] = vecmax(abs(v(xdut.gate) - v(xdut.release)))
let stress_pairs[76] = vecmax(abs(v(xdut.release) - v(vdd)))
let stress_pairs[77] = vecmax(abs(v(xdut.cb) - v(vdd)))
let stress_pairs[78] = vecmax(abs(v(xdut.cb) - v(xdut.release)))
let stress_pairs[79] = vecmax(abs(v(xdut.release) - v(xdut.track_bar)))
let stress_pairs[80] = vecmax(abs(v(xdut.release)))
let stress_pairs[81] = vecmax(abs(v(xdut.cb) - v(xdut.track_bar)))
let stress_pairs[82] = vecmax(abs(v(xdut.release) - v(xdut.track_on)))
let stress_pairs[83] = vecmax(abs(v(vdd)))
let stress_pairs[84] = vecmax(abs(v(xdut.gate) - v(m5)))
let stress_pairs[85] = vecmax(abs(v(m5) - v(vin)))
let stress_pairs[86] = vecmax(abs(v(xdut.cb) - v(m5)))
let stress_pairs[87] = vecmax(abs(v(xdut.gate) - v(m4)))
let stress_pairs[88] = vecmax(abs(v(m4) - v(vin)))
let stress_pairs[89] = vecmax(abs(v(xdut.cb) - v(m4)))
let stress_pairs[90] = vecmax(abs(v(xdut.gate) - v(m3)))
let stress_pairs[91] = vecmax(abs(v(m3) - v(vin)))
let stress_pairs[92] = vecmax(abs(v(xdut.cb) - v(m3)))
let stress_pairs[93] = vecmax(abs(v(xdut.gate) - v(m2)))
let stress_pairs[94] = vecmax(abs(v(m2) - v(vin)))
let stress_pairs[95] = vecmax(abs(v(xdut.cb) - v(m2)))
let stress_pairs[96] = vecmax(abs(v(xdut.gate) - v(m1)))
let stress_pairs[97] = vecmax(abs(v(m1) - v(vin)))
let stress_pairs[98] = vecmax(abs(v(xdut.cb) - v(m1)))
let stress_pairs[99] = vecmax(abs(v(xdut.gate) - v(m0)))
let stress_pairs[100] = vecmax(abs(v(m0) - v(vin)))
let stress_pairs[101] = vecmax(abs(v(xdut.cb) - v(m0)))
let stress_pairs[102] = vecmax(abs(v(xdut.gate) - v(s)))
let stress_pairs[103] = vecmax(abs(v(s) - v(vin)))
let stress_pairs[104] = vecmax(abs(v(xdut.cb) - v(s)))
let stress_pairs[105] = vecmax(abs(v(xdut.pre_on) - v(m5)))
let stress_pairs[106] = vecmax(abs(v(m5)))
let stress_pairs[107] = vecmax(abs(v(xdut.pre_on) - v(vin)))
let stress_pairs[108] = vecmax(abs(v(vin)))
let stress_pairs[109] = vecmax(abs(v(xdut.pre_bar) - v(m5)))
let stress_pairs[110] = vecmax(abs(v(m5) - v(vdd)))
let stress_pairs[111] = vecmax(abs(v(xdut.pre_bar) - v(vin)))
let stress_pairs[112] = vecmax(abs(v(vdd) - v(vin)))
let stress_pairs[113] = vecmax(abs(v(xdut.pre_on) - v(m4)))
let stress_pairs[114] = vecmax(abs(v(m4)))
let stress_pairs[115] = vecmax(abs(v(xdut.pre_bar) - v(m4)))
let stress_pairs[116] = vecmax(abs(v(m4) - v(vdd)))
let stress_pairs[117] = vecmax(abs(v(xdut.pre_on) - v(m3)))
let stress_pairs[118] = vecmax(abs(v(m3)))
let stress_pairs[119] = vecmax(abs(v(xdut.pre_bar) - v(m3)))
let stress_pairs[120] = vecmax(abs(v(m3) - v(vdd)))
let stress_pairs[121] = vecmax(abs(v(xdut.pre_on) - v(m2)))
let stress_pairs[122] = vecmax(abs(v(m2)))
let stress_pairs[123] = vecmax(abs(v(xdut.pre_bar) - v(m2)))
let stress_pairs[124] = vecmax(abs(v(m2) - v(vdd)))
let stress_pairs[125] = vecmax(abs(v(xdut.pre_on) - v(m1)))
let stress_pairs[126] = vecmax(abs(v(m1)))
let stress_pairs[127] = vecmax(abs(v(xdut.pre_bar) - v(m1)))
let stress_pairs[128] = vecmax(abs(v(m1) - v(vdd)))
let stress_pairs[129] = vecmax(abs(v(xdut.pre_on) - v(m0)))
let stress_pairs[130] = vecmax(abs(v(m0)))
let stress_pairs[131] = vecmax(abs(v(xdut.pre_bar) - v(m0)))
let stress_pairs[132] = vecmax(abs(v(m0) - v(vdd)))
let stress_pairs[133] = vecmax(abs(v(xdut.pre_on) - v(s)))
let stress_pairs[134] = vecmax(abs(v(s)))
let stress_pairs[135] = vecmax(abs(v(xdut.pre_bar) - v(s)))
let stress_pairs[136] = vecmax(abs(v(s) - v(vdd)))
set stress_pairs_labels = ( xpdbarp.drain-gate,xpdbarn.drain-gate
+ xpdbarp.drain-source,xpdbarp.drain-bulk,xtrackpb.gate-source,xtrackpb.gate-bulk,xprepb.gate-source,xprepb.gate-bulk
+ xpdbarp.gate-source,xpdbarp.gate-bulk
+ xpdbarn.drain-source,xpdbarn.drain-bulk,xtracknb.gate-source,xtracknb.gate-bulk,xprenb.gate-source,xprenb.gate-bulk
+ xpdbarn.gate-source,xpdbarn.gate-bulk
+ xtrackpa.drain-gate,xtrackna.drain-gate
+ xtrackpa.drain-source,xtrackpa.drain-bulk,xtrackpb.drain-source,xtrackpb.drain-bulk,xtrackonp.gate-source,xtrackonp.gate-bulk,xdelayap.gate-source,xdelayap.gate-bulk,xgroundpa.gate-source,xgroundpa.gate-bulk,xidlepa.gate-source,xidlepa.gate-bulk
+ xtrackpa.gate-source,xtrackpa.gate-bulk
+ xtrackpb.drain-gate
+ xtrackna.drain-source
+ xtrackna.drain-bulk,xtrackonn.gate-source,xtrackonn.gate-bulk,xdelayan.gate-source,xdelayan.gate-bulk,xgroundna.gate-source,xgroundna.gate-bulk,xidlenb.gate-source,xidlenb.gate-bulk,xoff.gate-bulk
+ xtrackna.gate-source
+ xtrackna.gate-bulk
+ xtrackna.source-bulk,xtracknb.drain-source,xtracknb.drain-bulk
+ xtracknb.drain-gate
+ xtrackonp.drain-gate,xtrackonn.drain-gate
+ xtrackonp.drain-source,xtrackonp.drain-bulk,xrefill.gate-source
+ xtrackonn.drain-source,xtrackonn.drain-bulk,xdummy.gate-bulk
+ xprepa.drain-gate,xprena.drain-gate
+ xprepa.drain-source,xprepa.drain-bulk,xprepb.drain-source,xprepb.drain-bulk,xpreonp.gate-source,xpreonp.gate-bulk,xprep5.gate-bulk,xprep4.gate-bulk,xprep3.gate-bulk,xprep2.gate-bulk,xprep1.gate-bulk,xprep0.gate-bulk,xprep6.gate-bulk
+ xprepa.gate-source,xprepa.gate-bulk
+ xprepb.drain-gate
+ xprena.drain-source
+ xprena.drain-bulk,xpreonn.gate-source,xpreonn.gate-bulk
+ xprena.gate-source
+ xprena.gate-bulk
+ xprena.source-bulk,xprenb.drain-source,xprenb.drain-bulk
+ xprenb.drain-gate
+ xpreonp.drain-gate,xpreonn.drain-gate
+ xpreonp.drain-source,xpreonp.drain-bulk
+ xpreonn.drain-source,xpreonn.drain-bulk,xpren5.gate-bulk,xpren4.gate-bulk,xpren3.gate-bulk,xpren2.gate-bulk,xpren1.gate-bulk,xpren0.gate-bulk,xpren6.gate-bulk
+ xdelayap.drain-gate,xdelayan.drain-gate
+ xdelayap.drain-source,xdelayap.drain-bulk,xdelaybp.gate-source,xdelaybp.gate-bulk
+ xdelayan.drain-source,xdelayan.drain-bulk,xdelaycap.top-bottom,xdelaybn.gate-source,xdelaybn.gate-bulk
+ xdelaybp.drain-gate,xdelaybn.drain-gate
+ xdelaybp.drain-source,xdelaybp.drain-bulk,xgroundpb.gate-bulk,xidlepb.gate-source,xidlepb.gate-bulk
+ xdelaybn.drain-source,xdelaybn.drain-bulk,xgroundnb.gate-source,xgroundnb.gate-bulk,xidlena.gate-bulk
+ xgroundpa.drain-gate
+ xgroundpa.drain-source,xgroundpa.drain-bulk,xgroundpb.source-bulk
+ xgroundpb.drain-gate,xgroundnb.drain-gate
+ xgroundpb.drain-source
+ xgroundpb.drain-bulk,xgroundgp.gate-source,xgroundgp.gate-bulk
+ xgroundpb.gate-source
+ xgroundna.drain-gate
+ xgroundna.drain-source,xgroundna.drain-bulk,xgroundnb.drain-source,xgroundnb.drain-bulk,xgroundgn.gate-source,xgroundgn.gate-bulk
+ xgroundgp.drain-gate,xgroundgn.drain-gate
+ xgroundgp.drain-source,xgroundgp.drain-bulk
+ xgroundgn.drain-source,xgroundgn.drain-bulk,xground.gate-source,xground.gate-bulk
+ xidlepa.drain-gate
+ xidlepa.drain-source,xidlepa.drain-bulk,xidlepb.drain-source,xidlepb.drain-bulk,xlockup.gate-source,xlockup.gate-bulk
+ xidlepb.drain-gate,xidlena.drain-gate
+ xidlena.drain-source
+ xidlena.drain-bulk
+ xidlena.gate-source
+ xidlena.source-bulk,xidlenb.drain-source,xidlenb.drain-bulk
+ xidlenb.drain-gate
+ xboot.top-bottom
+ xcharge.drain-gate,xcharge.gate-bulk,xpass.drain-source,xpass.drain-bulk,xblock.gate-source,xblock.gate-bulk
+ xcharge.drain-source,xcharge.source-bulk
+ xcharge.gate-source
+ xrefill.drain-gate,xrefill.gate-bulk
+ xrefill.drain-source,xrefill.source-bulk
+ xpass.drain-gate,xblock.drain-gate,xfollow.drain-gate
+ xpass.gate-source,xpass.gate-bulk,xblock.drain-source,xblock.drain-bulk
+ xlockup.drain-gate
+ xlockup.drain-source,xlockup.drain-bulk
+ xstart.drain-gate
+ xstart.drain-source,xstart.drain-bulk,xfollow.drain-source,xfollow.drain-bulk
+ xstart.gate-source,xstart.gate-bulk
+ xfollow.gate-source,xfollow.gate-bulk,xinput.drain-gate,xinput.gate-bulk,xcascode.drain-bulk,xswitch5.gate-bulk,xswitch4.gate-bulk,xswitch3.gate-bulk,xswitch2.gate-bulk,xswitch1.gate-bulk,xswitch0.gate-bulk,xswitch6.gate-bulk
+ xinput.drain-source,xinput.source-bulk,xswitch5.source-bulk,xswitch4.source-bulk,xswitch3.source-bulk,xswitch2.source-bulk,xswitch1.source-bulk,xswitch0.source-bulk,xswitch6.source-bulk
+ xinput.gate-source,xswitch5.gate-source,xswitch4.gate-source,xswitch3.gate-source,xswitch2.gate-source,xswitch1.gate-source,xswitch0.gate-source,xswitch6.gate-source
+ xground.drain-gate
+ xground.drain-source,xground.drain-bulk,xoff.source-bulk,xwell.well-substrate
+ xcascode.drain-gate
+ xcascode.drain-source
+ xcascode.gate-source
+ xcascode.gate-bulk,xwell.well-isolation
+ xcascode.source-bulk,xoff.drain-source
+ xoff.drain-gate
+ xoff.drain-bulk,xdummy.drain-bulk,xdummy.source-bulk
+ xoff.gate-source
+ xdummy.drain-gate,xdummy.gate-source
+ xwell.isolation-substrate
+ xswitch5.drain-gate
+ xswitch5.drain-source,xpren5.drain-source,xprep5.drain-source
+ xswitch5.drain-bulk
+ xswitch4.drain-gate
+ xswitch4.drain-source,xpren4.drain-source,xprep4.drain-source
+ xswitch4.drain-bulk
+ xswitch3.drain-gate
+ xswitch3.drain-source,xpren3.drain-source,xprep3.drain-source
+ xswitch3.drain-bulk
+ xswitch2.drain-gate
+ xswitch2.drain-source,xpren2.drain-source,xprep2.drain-source
+ xswitch2.drain-bulk
+ xswitch1.drain-gate
+ xswitch1.drain-source,xpren1.drain-source,xprep1.drain-source
+ xswitch1.drain-bulk
+ xswitch0.drain-gate
+ xswitch0.drain-source,xpren0.drain-source,xprep0.drain-source
+ xswitch0.drain-bulk
+ xswitch6.drain-gate
+ xswitch6.drain-source,xpren6.drain-source,xprep6.drain-source
+ xswitch6.drain-bulk
+ xpren5.drain-gate
+ xpren5.drain-bulk
+ xpren5.gate-source,xpren4.gate-source,xpren3.gate-source,xpren2.gate-source,xpren1.gate-source,xpren0.gate-source,xpren6.gate-source
+ xpren5.source-bulk,xpren4.source-bulk,xpren3.source-bulk,xpren2.source-bulk,xpren1.source-bulk,xpren0.source-bulk,xpren6.source-bulk,xreservoir.top-bottom
+ xprep5.drain-gate
+ xprep5.drain-bulk
+ xprep5.gate-source,xprep4.gate-source,xprep3.gate-source,xprep2.gate-source,xprep1.gate-source,xprep0.gate-source,xprep6.gate-source
+ xprep5.source-bulk,xprep4.source-bulk,xprep3.source-bulk,xprep2.source-bulk,xprep1.source-bulk,xprep0.source-bulk,xprep6.source-bulk
+ xpren4.drain-gate
+ xpren4.drain-bulk
+ xprep4.drain-gate
+ xprep4.drain-bulk
+ xpren3.drain-gate
+ xpren3.drain-bulk
+ xprep3.drain-gate
+ xprep3.drain-bulk
+ xpren2.drain-gate
+ xpren2.drain-bulk
+ xprep2.drain-gate
+ xprep2.drain-bulk
+ xpren1.drain-gate
+ xpren1.drain-bulk
+ xprep1.drain-gate
+ xprep1.drain-bulk
+ xpren0.drain-gate
+ xpren0.drain-bulk
+ xprep0.drain-gate
+ xprep0.drain-bulk
+ xpren6.drain-gate
+ xpren6.drain-bulk
+ xprep6.drain-gate
+ xprep6.drain-bulk
+ )
let boost_pairs = vector(31) * 0 - 1e30
let boost_pairs[0] = vecmax(abs(v(xdut.boost) - v(xdut.gate)))
let boost_pairs[1] = vecmax(abs(v(xdut.boost) - v(xdut.refill)))
let boost_pairs[2] = vecmax(abs(v(xdut.gate) - v(xdut.refill)))
let boost_pairs[3] = vecmax(abs(v(xdut.gate) - v(xdut.lock)))
let boost_pairs[4] = vecmax(abs(v(xdut.boost) - v(xdut.lock)))
let boost_pairs[5] = vecmax(abs(v(xdut.cb) - v(xdut.lock)))
let boost_pairs[6] = vecmax(abs(v(xdut.cb) - v(xdut.track_on)))
let boost_pairs[7] = vecmax(abs(v(xdut.cb) - v(xdut.gate)))
let boost_pairs[8] = vecmax(abs(v(xdut.cb) - v(vin)))
let boost_pairs[9] = vecmax(abs(v(xdut.gate) - v(vin)))
let boost_pairs[10] = vecmax(abs(v(xdut.cb) - v(xdut.ground_gate)))
let boost_pairs[11] = vecmax(abs(v(xdut.cb)))
let boost_pairs[12] = vecmax(abs(v(xdut.gate) - v(vdd)))
let boost_pairs[13] = vecmax(abs(v(xdut.gate) - v(xdut.release)))
let boost_pairs[14] = vecmax(abs(v(xdut.cb) - v(vdd)))
let boost_pairs[15] = vecmax(abs(v(xdut.cb) - v(xdut.release)))
let boost_pairs[16] = vecmax(abs(v(xdut.cb) - v(xdut.track_bar)))
let boost_pairs[17] = vecmax(abs(v(xdut.gate) - v(m5)))
let boost_pairs[18] = vecmax(abs(v(xdut.cb) - v(m5)))
let boost_pairs[19] = vecmax(abs(v(xdut.gate) - v(m4)))
let boost_pairs[20] = vecmax(abs(v(xdut.cb) - v(m4)))
let boost_pairs[21] = vecmax(abs(v(xdut.gate) - v(m3)))
let boost_pairs[22] = vecmax(abs(v(xdut.cb) - v(m3)))
let boost_pairs[23] = vecmax(abs(v(xdut.gate) - v(m2)))
let boost_pairs[24] = vecmax(abs(v(xdut.cb) - v(m2)))
let boost_pairs[25] = vecmax(abs(v(xdut.gate) - v(m1)))
let boost_pairs[26] = vecmax(abs(v(xdut.cb) - v(m1)))
let boost_pairs[27] = vecmax(abs(v(xdut.gate) - v(m0)))
let boost_pairs[28] = vecmax(abs(v(xdut.cb) - v(m0)))
let boost_pairs[29] = vecmax(abs(v(xdut.gate) - v(s)))
let boost_pairs[30] = vecmax(abs(v(xdut.cb) - v(s)))
set boost_pairs_labels = ( xcharge.drain-gate,xcharge.gate-bulk,xpass.drain-source,xpass.drain-bulk,xblock.gate-source,xblock.gate-bulk
+ xcharge.drain-source,xcharge.source-bulk
+ xcharge.gate-source
+ xpass.drain-gate,xblock.drain-gate,xfollow.drain-gate
+ xpass.gate-source,xpass.gate-bulk,xblock.drain-source,xblock.drain-bulk
+ xstart.drain-source,xstart.drain-bulk,xfollow.drain-source,xfollow.drain-bulk
+ xstart.gate-source,xstart.gate-bulk
+ xfollow.gate-source,xfollow.gate-bulk,xinput.drain-gate,xinput.gate-bulk,xcascode.drain-bulk,xswitch5.gate-bulk,xswitch4.gate-bulk,xswitch3.gate-bulk,xswitch2.gate-bulk,xswitch1.gate-bulk,xswitch0.gate-bulk,xswitch6.gate-bulk
+ xinput.drain-source,xinput.source-bulk,xswitch5.source-bulk,xswitch4.source-bulk,xswitch3.source-bulk,xswitch2.source-bulk,xswitch1.source-bulk,xswitch0.source-bulk,xswitch6.source-bulk
+ xinput.gate-source,xswitch5.gate-source,xswitch4.gate-source,xswitch3.gate-source,xswitch2.gate-source,xswitch1.gate-source,xswitch0.gate-source,xswitch6.gate-source
+ xground.drain-gate
+ xground.drain-source,xground.drain-bulk,xoff.source-bulk
+ xcascode.drain-gate
+ xcascode.drain-source
+ xcascode.gate-bulk
+ xcascode.source-bulk,xoff.drain-source
+ xoff.gate-source
+ xswitch5.drain-gate
+ xswitch5.drain-bulk
+ xswitch4.drain-gate
+ xswitch4.drain-bulk
+ xswitch3.drain-gate
+ xswitch3.drain-bulk
+ xswitch2.drain-gate
+ xswitch2.drain-bulk
+ xswitch1.drain-gate
+ xswitch1.drain-bulk
+ xswitch0.drain-gate
+ xswitch0.drain-bulk
+ xswitch6.drain-gate
+ xswitch6.drain-bulk
+ )
let junction_pairs = vector(62) * 0 - 1e30
let junction_pairs[0] = vecmax(v(vdd) - v(xdut.pd_bar))
let junction_pairs[1] = vecmax(v(vdd))
let junction_pairs[2] = vecmax(v(xdut.pd_bar))
let junction_pairs[3] = vecmax(v(vdd) - v(xdut.track_bar))
let junction_pairs[4] = vecmax(v(xdut.track_bar))
let junction_pairs[5] = vecmax(v(xdut.track_stack))
let junction_pairs[6] = vecmax(v(vdd) - v(xdut.track_on))
let junction_pairs[7] = vecmax(v(xdut.track_on))
let junction_pairs[8] = vecmax(v(vdd) - v(xdut.pre_bar))
let junction_pairs[9] = vecmax(v(xdut.pre_bar))
let junction_pairs[10] = vecmax(v(xdut.pre_stack))
let junction_pairs[11] = vecmax(v(vdd) - v(xdut.pre_on))
let junction_pairs[12] = vecmax(v(xdut.pre_on))
let junction_pairs[13] = vecmax(v(vdd) - v(xdut.delay_bar))
let junction_pairs[14] = vecmax(v(xdut.delay_bar))
let junction_pairs[15] = vecmax(v(vdd) - v(xdut.delayed))
let junction_pairs[16] = vecmax(v(xdut.delayed))
let junction_pairs[17] = vecmax(v(vdd) - v(xdut.ground_stack))
let junction_pairs[18] = vecmax(v(vdd) - v(xdut.ground_bar))
let junction_pairs[19] = vecmax(v(xdut.ground_bar))
let junction_pairs[20] = vecmax(v(vdd) - v(xdut.ground_gate))
let junction_pairs[21] = vecmax(v(xdut.ground_gate))
let junction_pairs[22] = vecmax(v(vdd) - v(xdut.idle_bar))
let junction_pairs[23] = vecmax(v(xdut.idle_bar))
let junction_pairs[24] = vecmax(v(xdut.idle_stack))
let junction_pairs[25] = vecmax(v(xdut.boost) - v(xdut.refill))
let junction_pairs[26] = vecmax(v(xdut.boost))
let junction_pairs[27] = vecmax(v(xdut.refill) - v(vdd))
let junction_pairs[28] = vecmax(v(xdut.refill))
let junction_pairs[29] = vecmax(v(xdut.boost) - v(xdut.gate))
let junction_pairs[30] = vecmax(v(xdut.boost) - v(xdut.lock))
let junction_pairs[31] = vecmax(v(vdd) - v(xdut.lock))
let junction_pairs[32] = vecmax(v(xdut.lock) - v(xdut.cb))
let junction_pairs[33] = vecmax(v(vin) - v(xdut.cb))
let junction_pairs[34] = vecmax(v(xdut.cb))
let junction_pairs[35] = vecmax(v(xdut.gate) - v(xdut.cb))
let junction_pairs[36] = vecmax(v(xdut.release) - v(xdut.cb))
let junction_pairs[37] = vecmax(v(xdut.release))
let junction_pairs[38] = vecmax(v(vdd) - v(xdut.cb))
let junction_pairs[39] = vecmax(v(m5) - v(xdut.cb))
let junction_pairs[40] = vecmax(v(m4) - v(xdut.cb))
let junction_pairs[41] = vecmax(v(m3) - v(xdut.cb))
let junction_pairs[42] = vecmax(v(m2) - v(xdut.cb))
let junction_pairs[43] = vecmax(v(m1) - v(xdut.cb))
let junction_pairs[44] = vecmax(v(m0) - v(xdut.cb))
let junction_pairs[45] = vecmax(v(s) - v(xdut.cb))
let junction_pairs[46] = vecmax(v(m5))
let junction_pairs[47] = vecmax(v(vin))
let junction_pairs[48] = vecmax(v(vdd) - v(m5))
let junction_pairs[49] = vecmax(v(vdd) - v(vin))
let junction_pairs[50] = vecmax(v(m4))
let junction_pairs[51] = vecmax(v(vdd) - v(m4))
let junction_pairs[52] = vecmax(v(m3))
let junction_pairs[53] = vecmax(v(vdd) - v(m3))
let junction_pairs[54] = vecmax(v(m2))
let junction_pairs[55] = vecmax(v(vdd) - v(m2))
let junction_pairs[56] = vecmax(v(m1))
let junction_pairs[57] = vecmax(v(vdd) - v(m1))
let junction_pairs[58] = vecmax(v(m0))
let junction_pairs[59] = vecmax(v(vdd) - v(m0))
let junction_pairs[60] = vecmax(v(s))
let junction_pairs[61] = vecmax(v(vdd) - v(s))
set junction_pairs_labels = ( xpdbarp.bulk-drain
+ xpdbarp.nwell-substrate,xtrackpa.nwell-substrate,xtrackpb.nwell-substrate,xtrackonp.nwell-substrate,xprepa.nwell-substrate,xprepb.nwell-substrate,xpreonp.nwell-substrate,xdelayap.nwell-substrate,xdelaybp.nwell-substrate,xgroundpa.nwell-substrate,xgroundpb.nwell-substrate,xgroundgp.nwell-substrate,xidlepa.nwell-substrate,xidlepb.nwell-substrate,xlockup.nwell-substrate,xwell.isolation-substrate,xprep5.nwell-substrate,xprep4.nwell-substrate,xprep3.nwell-substrate,xprep2.nwell-substrate,xprep1.nwell-substrate,xprep0.nwell-substrate,xprep6.nwell-substrate
+ xpdbarn.drain-bulk
+ xtrackpa.bulk-drain,xtrackpb.bulk-drain
+ xtrackna.drain-bulk
+ xtrackna.source-bulk,xtracknb.drain-bulk
+ xtrackonp.bulk-drain
+ xtrackonn.drain-bulk
+ xprepa.bulk-drain,xprepb.bulk-drain
+ xprena.drain-bulk
+ xprena.source-bulk,xprenb.drain-bulk
+ xpreonp.bulk-drain
+ xpreonn.drain-bulk
+ xdelayap.bulk-drain
+ xdelayan.drain-bulk
+ xdelaybp.bulk-drain
+ xdelaybn.drain-bulk
+ xgroundpa.bulk-drain,xgroundpb.bulk-source
+ xgroundpb.bulk-drain
+ xgroundna.drain-bulk,xgroundnb.drain-bulk
+ xgroundgp.bulk-drain
+ xgroundgn.drain-bulk
+ xidlepa.bulk-drain,xidlepb.bulk-drain
+ xidlena.drain-bulk
+ xidlena.source-bulk,xidlenb.drain-bulk
+ xcharge.bulk-source
+ xcharge.nwell-substrate,xpass.nwell-substrate,xblock.nwell-substrate
+ xrefill.bulk-source
+ xrefill.nwell-substrate
+ xpass.bulk-drain
+ xblock.bulk-drain
+ xlockup.bulk-drain
+ xstart.drain-bulk,xfollow.drain-bulk
+ xinput.source-bulk,xswitch5.source-bulk,xswitch4.source-bulk,xswitch3.source-bulk,xswitch2.source-bulk,xswitch1.source-bulk,xswitch0.source-bulk,xswitch6.source-bulk
+ xground.drain-bulk,xoff.source-bulk
+ xcascode.drain-bulk
+ xcascode.source-bulk
+ xoff.drain-bulk,xdummy.drain-bulk,xdummy.source-bulk
+ xwell.well-isolation
+ xswitch5.drain-bulk
+ xswitch4.drain-bulk
+ xswitch3.drain-bulk
+ xswitch2.drain-bulk
+ xswitch1.drain-bulk
+ xswitch0.drain-bulk
+ xswitch6.drain-bulk
+ xpren5.drain-bulk
+ xpren5.source-bulk,xpren4.source-bulk,xpren3.source-bulk,xpren2.source-bulk,xpren1.source-bulk,xpren0.source-bulk,xpren6.source-bulk
+ xprep5.bulk-drain
+ xprep5.bulk-source,xprep4.bulk-source,xprep3.bulk-source,xprep2.bulk-source,xprep1.bulk-source,xprep0.bulk-source,xprep6.bulk-source
+ xpren4.drain-bulk
+ xprep4.bulk-drain
+ xpren3.drain-bulk
+ xprep3.bulk-drain
+ xpren2.drain-bulk
+ xprep2.bulk-drain
+ xpren1.drain-bulk
+ xprep1.bulk-drain
+ xpren0.drain-bulk
+ xprep0.bulk-drain
+ xpren6.drain-bulk
+ xprep6.bulk-drain
+ )
* end of written lines

* worst of each, with the device terminals that share it, and every pair above the row's limit
let stress_limit = 1.32
* a pair that could not be read keeps its unset value and fails the bench, and so does a list of the wrong length
let stress_failed = 0
if vecmin(stress_pairs) < -1e29 | vecmin(boost_pairs) < -1e29 | vecmin(junction_pairs) < -1e29
  let stress_failed = 1
end
let stress = stress_pairs[0]
set stress_pair = none
let index = 0
foreach label $stress_pairs_labels
  if stress_pairs[index] >= stress
    let stress = stress_pairs[index]
    set stress_pair = $label
  end
  let index = index + 1
end
if index <> length(stress_pairs)
  let stress_failed = 1
end
let boost_stress = boost_pairs[0]
set boost_pair = none
let index = 0
foreach label $boost_pairs_labels
  if boost_pairs[index] >= boost_stress
    let boost_stress = boost_pairs[index]
    set boost_pair = $label
  end
  let index = index + 1
end
if index <> length(boost_pairs)
  let stress_failed = 1
end
let junction = junction_pairs[0]
set junction_pair = none
let index = 0
foreach label $junction_pairs_labels
  if junction_pairs[index] >= junction
    let junction = junction_pairs[index]
    set junction_pair = $label
  end
  let index = index + 1
end
if index <> length(junction_pairs)
  let stress_failed = 1
end

if failed = 0
  let error_uv = 1e6 * error
  let sampled_error_uv = 1e6 * sampled_error
  echo "error_uv = $&error_uv"
  echo "sampled_error_uv = $&sampled_error_uv"
else
  echo "sampler_settle: a level measurement failed"
end
if stress_failed = 0
  echo "stress_v = $&stress"
  echo "worst stress pair: $stress_pair"
  echo "boost_stress_v = $&boost_stress"
  echo "worst boosted pair: $boost_pair"
  echo "junction_v = $&junction"
  echo "worst junction: $junction_pair"
  let index = 0
  foreach label $stress_pairs_labels
    if stress_pairs[index] > stress_limit
      let over = stress_pairs[index]
      let excess_mv = 1000 * (over - stress_limit)
      echo "above 1.32 V: $&over V, $&excess_mv mV over, on $label"
    end
    let index = index + 1
  end
else
  echo "sampler_settle: a stress pair could not be read"
end
.endc
.end
