.subckt decoupling vref vcm vss

* the bond wire rings with the pins' own few hundred femtofarads at about 9 ghz, so each pin gets
* 20 pf with a series resistor that damps it, and the mim sits above the switches

* vref
xrref vref ref_store vss rsil w=5u l=6u $ 10 ohm: damping factor about 0.7 against 1 nh and 20 pf
xcref0 ref_store vss cap_cmim w=58u l=58u $ 5 pf a unit, four units
xcref1 ref_store vss cap_cmim w=58u l=58u
xcref2 ref_store vss cap_cmim w=58u l=58u
xcref3 ref_store vss cap_cmim w=58u l=58u

* vcm
xrcm vcm cm_store vss rsil w=5u l=6u $ same as xrref
xccm0 cm_store vss cap_cmim w=58u l=58u
xccm1 cm_store vss cap_cmim w=58u l=58u
xccm2 cm_store vss cap_cmim w=58u l=58u
xccm3 cm_store vss cap_cmim w=58u l=58u
.ends decoupling
