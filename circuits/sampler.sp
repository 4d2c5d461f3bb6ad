.subckt sampler vin pre track pd s6 s5 s4 s3 s2 s1 s0 vdd vss

* input logic
xpdbarp pd_bar pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stiff, so the nand stacks do not kick it
xpdbarn pd_bar pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same
xtrackpa track_bar track vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the switches must open ahead of the hold switches
xtrackpb track_bar pd_bar vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same
xtrackna track_bar track track_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ turn-on is not critical
xtracknb track_stack pd_bar vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same
xtrackonp track_on track_bar vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stiff against the kick of track_bar
xtrackonn track_on track_bar vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same
xprepa pre_bar pre vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ holds 40 ff of precharge pmos gates while the plates move
xprepb pre_bar pd_bar vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ same
xprena pre_bar pre pre_stack vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharge starts within 0.2 ns
xprenb pre_stack pd_bar vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same
xpreonp pre_on pre_bar vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 20 ff of precharge nmos gates
xpreonn pre_on pre_bar vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stiff against the kick of vin

* sequencing delay
* tracking starts with cb held on ground until the gate is up, because a floating cb is dragged below ground as
* the capacitor charges the gate. tracking ends with cb pulled down slowly and the gate following it, so that
* neither the gate nor the capacitor ever stands more than vdd above cb.
xdelayap delay_bar track_bar vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, the capacitor sets the delay
xdelayan delay_bar track_bar vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same
xdelaycap delay_bar vss cap_cmim w=8u l=8u $ 100 ff: 0.7 ns at fast, longer than the gate takes to rise
xdelaybp delayed delay_bar vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stiff against the nor and nand kicks
xdelaybn delayed delay_bar vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same
xgroundpa ground_stack track_bar vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small nor, low kick on delayed
xgroundpb ground_bar delayed ground_stack vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same
xgroundna ground_bar track_bar vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same
xgroundnb ground_bar delayed vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same
xgroundgp ground_gate ground_bar vdd vdd sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak: cb falls over about 0.3 ns
xgroundgn ground_gate ground_bar vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ release is not critical
xidlepa idle_bar track_bar vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum nand
xidlepb idle_bar delayed vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same
xidlena idle_bar delayed idle_stack vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ the late input on top keeps the stack node from being kicked below ground
xidlenb idle_stack track_bar vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same

* bootstrap
* the switches, xinput, xfollow, xstart and xcascode sit in an isolated p-well tied to cb, so that a boosted
* gate or drain stands at most the capacitor voltage above its bulk
xboot boost cb cap_cmim w=13u l=13u $ 260 ff against 75 ff on the gate: 0.78 of vdd across the switch
xcharge boost gate refill boost sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ refills 80 fc within the 150 ns off time
xrefill refill track_on vdd refill sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum: stays off while a low vin leaves the capacitor below vdd
xpass gate lock boost boost sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ gate up in 0.6 ns at fast, slow enough to keep cb near ground
xblock lock gate boost boost sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ turns xpass off as the gate falls
xlockup lock idle_bar vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeps xpass off through the off time
xstart lock track_on cb cb sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one small gate
xfollow lock gate cb cb sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same
xinput cb gate vin cb sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lifts cb to vin about 1 ns after the gate
xground cb ground_gate vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ holds cb within 50 mV of ground while the gate charges
xcascode gate vdd release cb sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the gate follows cb down within 0.1 v
xoff release track_bar cb vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ same
xdummy release track_on release vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half of xoff: takes back the charge that xoff leaves on the gate

* isolated well
* sized for one row of the seven switches, xinput, xfollow, xstart and xcascode with vertical gates. along the row,
* 0.34 um diffusions, 0.13 um gates and Act.b gaps give 11.48 um, and NW.d to the ring on both sides 12.1 um. across
* it, the 2.4 um finger with its Gat.c end cap and gate contact, Gat.d to a 0.3 um tap on cb, and NW.f and NW.d to the
* ring give 3.87 um. the kit's ring is 1.05 um wide, which adds 2.1 um to each.
xwell cb vdd vss isolbox w=14.2u l=6u

* sampling switches
xswitch5 s5 gate vin cb sg13_lv_nmos w=4.8u l=0.13u ng=2 as=1.224p ad=1.224p ps=8.22u pd=8.22u $ 0.15u a unit: 80 ohm a side, far below the 1 kohm source
xswitch4 s4 gate vin cb sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ scaled with weight
xswitch3 s3 gate vin cb sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ scaled with weight
xswitch2 s2 gate vin cb sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ scaled with weight
xswitch1 s1 gate vin cb sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ scaled with weight
xswitch0 s0 gate vin cb sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width
xswitch6 s6 gate vin cb sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width

* precharge gates
* the plates reach vin through these before the bootstrap turns on, so a boosted gate never faces a plate far from vin
xpren5 s5 pre_on vin vss sg13_lv_nmos w=4.8u l=0.13u ng=2 as=1.224p ad=1.224p ps=8.22u pd=8.22u $ 0.15u a unit, strong near ground
xprep5 s5 pre_bar vin vdd sg13_lv_pmos w=9.6u l=0.13u ng=4 as=2.04p ad=2.04p ps=13.7u pd=13.7u $ 0.3u a unit, carries the top of the range
xpren4 s4 pre_on vin vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ scaled with weight
xprep4 s4 pre_bar vin vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 as=1.224p ad=1.224p ps=8.22u pd=8.22u $ scaled with weight
xpren3 s3 pre_on vin vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ scaled with weight
xprep3 s3 pre_bar vin vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ scaled with weight
xpren2 s2 pre_on vin vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ scaled with weight
xprep2 s2 pre_bar vin vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ scaled with weight
xpren1 s1 pre_on vin vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ scaled with weight
xprep1 s1 pre_bar vin vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ scaled with weight
xpren0 s0 pre_on vin vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width
xprep0 s0 pre_bar vin vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ scaled with weight
xpren6 s6 pre_on vin vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width
xprep6 s6 pre_bar vin vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ scaled with weight

* input reservoir
xreservoir vin vss cap_cmim w=13u l=13u $ 260 ff: slows the source's edges so that driven nodes are not kicked past the rails

* estimated wire loads
xwpd pd vss cparasitic c=1f $ pin to one inverter
xwpdbar pd_bar vss cparasitic c=2f $ both input nands
xwtrack track vss cparasitic c=1f $ pin to one gate
xwtrackbar track_bar vss cparasitic c=4f $ nine gates, out to xoff in the well
xwtrackstack track_stack vss cparasitic c=0.5f $ shared diffusion
xwtrackon track_on vss cparasitic c=3f $ runs to the bootstrap devices
xwprein pre vss cparasitic c=1f $ pin to one gate
xwpre pre_bar vss cparasitic c=4f $ spans the precharge row
xwprestack pre_stack vss cparasitic c=0.5f $ shared diffusion
xwpreon pre_on vss cparasitic c=4f $ spans the precharge row
xwdelaybar delay_bar vss cparasitic c=1f $ beside the delay capacitor
xwdelayed delayed vss cparasitic c=2f $ the nor and the nand
xwgroundstack ground_stack vss cparasitic c=0.5f $ shared diffusion
xwgroundbar ground_bar vss cparasitic c=1f $ one inverter
xwgroundgate ground_gate vss cparasitic c=2f $ runs to xground in the well
xwidlebar idle_bar vss cparasitic c=2f $ runs to xlockup
xwidlestack idle_stack vss cparasitic c=0.5f $ shared diffusion
xwlock lock vss cparasitic c=2f $ four drains and one gate
xwrefill refill vss cparasitic c=1f $ between two small pmos
xwrelease release vss cparasitic c=3f $ keeps the cascode's kick under vdd at fast without drawing much charge from the boosted gate
xwgate gate vss cparasitic c=5f $ spans the switch row
xwboost boost vss cparasitic c=2f
xwcb cb vss cparasitic c=15f $ the capacitor's bottom plate and the well's wiring
xwvin vin vss cparasitic c=5f
xws5 s5 vss cparasitic c=2f $ wider line to the array's pin
xws4 s4 vss cparasitic c=1f $ switch to the array's pin
xws3 s3 vss cparasitic c=1f $ same
xws2 s2 vss cparasitic c=1f $ same
xws1 s1 vss cparasitic c=1f $ same
xws0 s0 vss cparasitic c=1f $ same
xws6 s6 vss cparasitic c=1f $ same
.ends sampler
