.subckt dac_switch plate up down_bar hold_bar vref vcm vdd vss size=1

* fingers stay within 3.2 um, because a single wide finger loses most of its saturation current in this kit's model
.param wup={size*0.8u} fup={max(1,size/4)}
* the drawn array puts 12 to 14 fF of wiring on a one-unit plate, a third of a unit, so hold is never smaller than for three units
.param hold_units={max(size,3)}
.param whold={hold_units*0.4u} fhold={max(1,size/8)}
.param wdown={size*0.15u}
.param woff={max(size*0.1u,0.3u)} won={max(size*0.01u,0.15u)}
.param wholdon={0.22u*pwr(hold_units,0.35)} wholdoff={max(hold_units*0.03u,0.15u)}
.param wdownon={0.25u+size*0.014u} wdownoff={max(size*0.02u,0.15u)}

* switches
xup plate gate_up vref vdd sg13_lv_pmos w={wup} l=0.13u ng={fup}
+ as={wup*0.34u*(fup+1)/(2*fup)} ad={wup*0.34u*(fup+1)/(2*fup)} ps={(wup/fup+0.34u)*(fup+1)} pd={(wup/fup+0.34u)*(fup+1)} $ 25.6u at 32: 260 ohm at slow from 0.8 v
xhold plate gate_hold vcm vss sg13_lv_nmos w={whold} l=0.13u ng={fhold}
+ as={whold*0.34u*(fhold+1)/(2*fhold)} ad={whold*0.34u*(fhold+1)/(2*fhold)} ps={(whold/fhold+0.34u)*(fhold+1)} pd={(whold/fhold+0.34u)*(fhold+1)} $ 12.8u at 32: 280 ohm at slow, with only 0.74 v of drive at vcm
xdown plate gate_down vss vss sg13_lv_nmos w={wdown} l=0.13u
+ as={wdown*0.34u} ad={wdown*0.34u} ps={2*(wdown+0.34u)} pd={2*(wdown+0.34u)} $ minimum width at size 1, 130 ohm at 32

* up driver
* the on edge is driven weakly and the off edge strongly, so the path that opens breaks before the next one makes
xupoff gate_up up vdd vdd sg13_lv_pmos w={woff} l=0.13u
+ as={woff*0.34u} ad={woff*0.34u} ps={2*(woff+0.34u)} pd={2*(woff+0.34u)} $ off edge
xupon gate_up up vss vss sg13_lv_nmos w={won} l=0.13u
+ as={won*0.34u} ad={won*0.34u} ps={2*(won+0.34u)} pd={2*(won+0.34u)} $ on edge, slower than the hold and down off edges

* hold driver
* The pull-up is long and narrow, so the hold switch closes about 100 to 200 ps after hold_bar falls, once the
* sampler has let go of the plate. Its width follows size^0.35 because wire and drain make most of the small gates' load.
xholdon gate_hold hold_bar vdd vdd sg13_lv_pmos w={wholdon} l=0.5u
+ as={wholdon*0.34u} ad={wholdon*0.34u} ps={2*(wholdon+0.34u)} pd={2*(wholdon+0.34u)} $ on edge, weak and late
xholdoff gate_hold hold_bar vss vss sg13_lv_nmos w={wholdoff} l=0.13u
+ as={wholdoff*0.34u} ad={wholdoff*0.34u} ps={2*(wholdoff+0.34u)} pd={2*(wholdoff+0.34u)} $ off edge

* down driver
xdownon gate_down down_bar vdd vdd sg13_lv_pmos w={wdownon} l=0.3u
+ as={wdownon*0.34u} ad={wdownon*0.34u} ps={2*(wdownon+0.34u)} pd={2*(wdownon+0.34u)} $ on edge, weak
xdownoff gate_down down_bar vss vss sg13_lv_nmos w={wdownoff} l=0.13u
+ as={wdownoff*0.34u} ad={wdownoff*0.34u} ps={2*(wdownoff+0.34u)} pd={2*(wdownoff+0.34u)} $ off edge

* estimated wire loads
xwup gate_up vss cparasitic c={0.5f+size*0.05f}
xwhold gate_hold vss cparasitic c={0.5f+size*0.03f}
xwdown gate_down vss cparasitic c={0.5f+size*0.02f}
xwplate plate vss cparasitic c={0.3f+size*0.05f}
.ends dac_switch
