.subckt comparator inp inn clk outp outn vdd vss

* clock buffer
xmckp clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail and reset gates, about 40 ff
xmckn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same load on the falling edge

* tail
xmtail tail clkb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 3u: 2.3 ns decision at slow, 4u costs offset

* input pair
xmip sp inp tail vdd sg13_lv_pmos w=20u l=0.4u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 8 um2, more gm at the same tail current: less input noise
xmin sn inn tail vdd sg13_lv_pmos w=20u l=0.4u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ same as xmip

* latch
xmlpp lp ln sp vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1.2 um2, seen through about 2.5x of pair gain
xmlpn ln lp sn vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as xmlpp
xmlnp lp ln vss vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1.2 um2, seen through about 3x of pair gain
xmlnn ln lp vss vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as xmlnp

* reset to ground
xmrsp sp clkb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears 90 ff within 1 ns
xmrsn sn clkb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xmrsp
xmrlp lp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the latch node within 1 ns, matched pair with xmrln
xmrln ln clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as xmrlp

* input inverters give the latch halves a load that does not depend on the held state
xmbpp lpb lp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2 ff on the latch node
xmbpn lpb lp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switching point near vdd/2
xmbnp lnb ln vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xmbpp
xmbnn lnb ln vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as xmbpn

* nand latch, holds while both inputs sit high in reset
xmop1 outp lnb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 10 ff of output load in 0.15 ns
xmop2 outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xmop1
xmon1 outp lnb op1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked, so as wide as the pmos
xmon2 op1 outn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xmon1
xmnp1 outn lpb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xmop1
xmnp2 outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xmop1
xmnn1 outn lpb on1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xmon1
xmnn2 on1 outp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xmon1

* integration capacitors
xcsp sp vss cap_cmim w=6.5u l=6.5u $ 64 ff: integrates longer, for less input noise
xcsn sn vss cap_cmim w=6.5u l=6.5u $ same as xcsp

* estimated wire loads
xwtail tail vss cparasitic c=2f
xwsp sp vss cparasitic c=1f
xwsn sn vss cparasitic c=1f
xwlp lp vss cparasitic c=1.5f
xwln ln vss cparasitic c=1.5f
xwclkb clkb vss cparasitic c=2f
xwoutp outp vss cparasitic c=1f
xwoutn outn vss cparasitic c=1f
.ends comparator
