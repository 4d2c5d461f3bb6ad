.subckt staircase out pulse enable vref vcm vdd vss

* enable
xmenp enable_bar enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum input load
xmenn enable_bar enable vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum

* matched devices keep one finger width, because this kit's model changes the current
* per micron by a factor of two or more between a 2 um finger and a 30 um one.

* coarse reference, whose current only biases the replica of the fine one
xmcsw coarse_top enable_bar vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 20 mv drop at 7 ua
xrcoarse coarse_top coarse_gate vss rppd w=0.5u l=145u $ 75 kohm: about 7 ua into the replica
xmcrep coarse_gate coarse_gate vcm vss sg13_lv_nmos w=40u l=1u ng=20 as=7.14p ad=7.14p ps=49.14u pd=49.14u $ twice the follower for twice its current
xmcfol coarse_drain coarse_gate coarse_source vss sg13_lv_nmos w=20u l=1u ng=10 as=3.74p ad=3.74p ps=25.74u pd=25.74u $ weak inversion at 3.7 ua
xrcsource coarse_source vss vss rppd w=0.5u l=210u $ 108 kohm: 3.7 ua, twice the fine current
xmcon coarse_mirror enable coarse_drain vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ in the drain, so its drop does not move the source
xmcdiode coarse_mirror coarse_mirror vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u $ leaves the follower 0.2 v at slow
xmcoff coarse_gate enable_bar vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xmcup coarse_mirror enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum

* fine reference: vcm/R, which equals (vref - vcm)/R because vref is twice vcm. the
* follower and its replica both have their source on vcm, so their v_gs cancel.
xmfcopy fine_gate coarse_mirror vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u $ same as xmcdiode
xmfrep fine_gate fine_gate vcm vss sg13_lv_nmos w=40u l=1u ng=20 as=7.14p ad=7.14p ps=49.14u pd=49.14u $ twice the follower for twice its current
xmffol fine_drain fine_gate fine_source vss sg13_lv_nmos w=20u l=1u ng=10 as=3.74p ad=3.74p ps=25.74u pd=25.74u $ 20 um2: 1.2 mv sigma against the replica
xrfsource fine_source vss vss rppd w=0.5u l=420u $ 216 kohm: 1.85 ua, steps centred between the corners
xmfon fine_mirror enable fine_drain vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xmcon
xmfoff fine_gate enable_bar vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xmfup fine_mirror enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum

* output mirror, 32 to 1, and 4 units for the steering bias
xmfdiode fine_mirror fine_mirror vdd vdd sg13_lv_pmos w=19.2u l=7u ng=32 as=3.366p ad=3.366p ps=31.02u pd=31.02u $ 32 output units: the pulse lasts a whole clock period
xmsource drain fine_mirror vdd vdd sg13_lv_pmos w=0.6u l=7u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 4.2 um2 at gm/id 10 to 13: 1.2 % sigma of the step

* steering: one cascode shared by both paths keeps the source drain near vref in either
* state. only a mismatch between the two switches moves it, which costs charge from the step.
xmshared steer low drain vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ short: its gate capacitance sits on the drain node
xmout steer gate_out out vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1 um2: 2.2 mv sigma, 0.6 % of a step
xmdump steer gate_dump vcm vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as xmout

* on level of the steering gates, one cascode and switch below vref
xmlcopy low_mirror fine_mirror vdd vdd sg13_lv_pmos w=2.4u l=7u ng=4 as=0.51p ad=0.51p ps=4.7u pd=4.7u $ 4 output units
xmlmirror low_mirror low_mirror vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 230 na in weak inversion, needs 0.1 v on low
xmlsink low low_mirror vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xmlmirror
xmlon low_top enable_bar vref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 mv drop at 230 na
xmlrep1 low_stack low low_top vdd sg13_lv_pmos w=2u l=0.13u ng=4 as=0.425p ad=0.425p ps=4.2u pd=4.2u $ 4 cascodes at their current density
xmlrep2 low low low_stack vdd sg13_lv_pmos w=2u l=2u ng=4 as=0.425p ad=0.425p ps=4.2u pd=4.2u $ 4 switches at their current density
xmloff low enable_bar vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xclow low vss cap_cmim w=10u l=10u $ 150 ff: a gate edge lifts it 40 mv, settled well within the frame

* pulse logic
xmnandp1 pulse_bar pulse vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum input load
xmnandp2 pulse_bar enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum input load
xmnandn1 pulse_bar pulse nand_stack vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stacked, so as wide as the pmos
xmnandn2 nand_stack enable vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as xmnandn1
xmbufp pulse_on pulse_bar vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xmbufn pulse_on pulse_bar vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum

* gate drivers pull down to the on level, not to ground
xmgop gate_out pulse_on vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2 ff of gate and wire in 50 ps
xmgon gate_out pulse_on low vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as xmgop
xmgdp gate_dump pulse_bar vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as xmgop
xmgdn gate_dump pulse_bar low vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as xmgop

* estimated wire loads
xwdrain drain vss cparasitic c=1f
xwout out vss cparasitic c=1f
xwgout gate_out vss cparasitic c=0.5f
xwgdump gate_dump vss cparasitic c=0.5f
xwlow low vss cparasitic c=2f
xwfine fine_source vss cparasitic c=5f
xwcoarse coarse_source vss cparasitic c=3f
.ends staircase
