.subckt top_switch node vcm reset vdd vss

* the shortest channel leaks least, because the kit's nmos threshold falls with length
xswitch node gate vcm vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.55p ad=2.55p ps=16.7u pd=16.7u $ 400 ohm at slow: it sits in series with the 1 kohm source while tracking

* driver
xbufferp reset_bar reset vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum input load
xbuffern reset_bar reset vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xdriverp gate reset_bar vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 30 ff of gate in about 0.2 ns
xdrivern gate reset_bar vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same on the opening edge

* estimated wire loads
xwgate gate vss cparasitic c=1f
xwnode node vss cparasitic c=1f
.ends top_switch
