.subckt cdac top mid m5 m4 m3 m2 m1 m0 s l3 l2 l1 l0 term vss
* unit cap_cmim 5x5 um, 38 fF: kt/c and 0.2 % matching

* msb group of 32
xcm5_0 top m5 cap_cmim w=5u l=5u
xcm5_1 top m5 cap_cmim w=5u l=5u
xcm5_2 top m5 cap_cmim w=5u l=5u
xcm5_3 top m5 cap_cmim w=5u l=5u
xcm5_4 top m5 cap_cmim w=5u l=5u
xcm5_5 top m5 cap_cmim w=5u l=5u
xcm5_6 top m5 cap_cmim w=5u l=5u
xcm5_7 top m5 cap_cmim w=5u l=5u
xcm5_8 top m5 cap_cmim w=5u l=5u
xcm5_9 top m5 cap_cmim w=5u l=5u
xcm5_10 top m5 cap_cmim w=5u l=5u
xcm5_11 top m5 cap_cmim w=5u l=5u
xcm5_12 top m5 cap_cmim w=5u l=5u
xcm5_13 top m5 cap_cmim w=5u l=5u
xcm5_14 top m5 cap_cmim w=5u l=5u
xcm5_15 top m5 cap_cmim w=5u l=5u
xcm5_16 top m5 cap_cmim w=5u l=5u
xcm5_17 top m5 cap_cmim w=5u l=5u
xcm5_18 top m5 cap_cmim w=5u l=5u
xcm5_19 top m5 cap_cmim w=5u l=5u
xcm5_20 top m5 cap_cmim w=5u l=5u
xcm5_21 top m5 cap_cmim w=5u l=5u
xcm5_22 top m5 cap_cmim w=5u l=5u
xcm5_23 top m5 cap_cmim w=5u l=5u
xcm5_24 top m5 cap_cmim w=5u l=5u
xcm5_25 top m5 cap_cmim w=5u l=5u
xcm5_26 top m5 cap_cmim w=5u l=5u
xcm5_27 top m5 cap_cmim w=5u l=5u
xcm5_28 top m5 cap_cmim w=5u l=5u
xcm5_29 top m5 cap_cmim w=5u l=5u
xcm5_30 top m5 cap_cmim w=5u l=5u
xcm5_31 top m5 cap_cmim w=5u l=5u

* msb group of 16
xcm4_0 top m4 cap_cmim w=5u l=5u
xcm4_1 top m4 cap_cmim w=5u l=5u
xcm4_2 top m4 cap_cmim w=5u l=5u
xcm4_3 top m4 cap_cmim w=5u l=5u
xcm4_4 top m4 cap_cmim w=5u l=5u
xcm4_5 top m4 cap_cmim w=5u l=5u
xcm4_6 top m4 cap_cmim w=5u l=5u
xcm4_7 top m4 cap_cmim w=5u l=5u
xcm4_8 top m4 cap_cmim w=5u l=5u
xcm4_9 top m4 cap_cmim w=5u l=5u
xcm4_10 top m4 cap_cmim w=5u l=5u
xcm4_11 top m4 cap_cmim w=5u l=5u
xcm4_12 top m4 cap_cmim w=5u l=5u
xcm4_13 top m4 cap_cmim w=5u l=5u
xcm4_14 top m4 cap_cmim w=5u l=5u
xcm4_15 top m4 cap_cmim w=5u l=5u

* msb group of 8
xcm3_0 top m3 cap_cmim w=5u l=5u
xcm3_1 top m3 cap_cmim w=5u l=5u
xcm3_2 top m3 cap_cmim w=5u l=5u
xcm3_3 top m3 cap_cmim w=5u l=5u
xcm3_4 top m3 cap_cmim w=5u l=5u
xcm3_5 top m3 cap_cmim w=5u l=5u
xcm3_6 top m3 cap_cmim w=5u l=5u
xcm3_7 top m3 cap_cmim w=5u l=5u

* msb group of 4
xcm2_0 top m2 cap_cmim w=5u l=5u
xcm2_1 top m2 cap_cmim w=5u l=5u
xcm2_2 top m2 cap_cmim w=5u l=5u
xcm2_3 top m2 cap_cmim w=5u l=5u

* msb group of 2
xcm1_0 top m1 cap_cmim w=5u l=5u
xcm1_1 top m1 cap_cmim w=5u l=5u

* msb group of 1
xcm0_0 top m0 cap_cmim w=5u l=5u

* sampling unit
xcs_0 top s cap_cmim w=5u l=5u

* lsb group of 8
xcl3_0 mid l3 cap_cmim w=5u l=5u
xcl3_1 mid l3 cap_cmim w=5u l=5u
xcl3_2 mid l3 cap_cmim w=5u l=5u
xcl3_3 mid l3 cap_cmim w=5u l=5u
xcl3_4 mid l3 cap_cmim w=5u l=5u
xcl3_5 mid l3 cap_cmim w=5u l=5u
xcl3_6 mid l3 cap_cmim w=5u l=5u
xcl3_7 mid l3 cap_cmim w=5u l=5u

* lsb group of 4
xcl2_0 mid l2 cap_cmim w=5u l=5u
xcl2_1 mid l2 cap_cmim w=5u l=5u
xcl2_2 mid l2 cap_cmim w=5u l=5u
xcl2_3 mid l2 cap_cmim w=5u l=5u

* lsb group of 2
xcl1_0 mid l1 cap_cmim w=5u l=5u
xcl1_1 mid l1 cap_cmim w=5u l=5u

* lsb group of 1
xcl0_0 mid l0 cap_cmim w=5u l=5u

* termination unit
xcterm_0 mid term cap_cmim w=5u l=5u

* attenuation capacitor
* 5.45 um square, 45 fF: a gap of 2.43 to 2.53 codes on the extracted array, 2.5 at tt
* top plate on mid, because the bottom plate's substrate parasitic matters least on top
xca mid top cap_cmim w=5.45u l=5.45u

* dummy ring, and the dummies above and below ca
xcdummy_0 vss vss cap_cmim w=5u l=5u
xcdummy_1 vss vss cap_cmim w=5u l=5u
xcdummy_2 vss vss cap_cmim w=5u l=5u
xcdummy_3 vss vss cap_cmim w=5u l=5u
xcdummy_4 vss vss cap_cmim w=5u l=5u
xcdummy_5 vss vss cap_cmim w=5u l=5u
xcdummy_6 vss vss cap_cmim w=5u l=5u
xcdummy_7 vss vss cap_cmim w=5u l=5u
xcdummy_8 vss vss cap_cmim w=5u l=5u
xcdummy_9 vss vss cap_cmim w=5u l=5u
xcdummy_10 vss vss cap_cmim w=5u l=5u
xcdummy_11 vss vss cap_cmim w=5u l=5u
xcdummy_12 vss vss cap_cmim w=5u l=5u
xcdummy_13 vss vss cap_cmim w=5u l=5u
xcdummy_14 vss vss cap_cmim w=5u l=5u
xcdummy_15 vss vss cap_cmim w=5u l=5u
xcdummy_16 vss vss cap_cmim w=5u l=5u
xcdummy_17 vss vss cap_cmim w=5u l=5u
xcdummy_18 vss vss cap_cmim w=5u l=5u
xcdummy_19 vss vss cap_cmim w=5u l=5u
xcdummy_20 vss vss cap_cmim w=5u l=5u
xcdummy_21 vss vss cap_cmim w=5u l=5u
xcdummy_22 vss vss cap_cmim w=5u l=5u
xcdummy_23 vss vss cap_cmim w=5u l=5u
xcdummy_24 vss vss cap_cmim w=5u l=5u
xcdummy_25 vss vss cap_cmim w=5u l=5u
xcdummy_26 vss vss cap_cmim w=5u l=5u
xcdummy_27 vss vss cap_cmim w=5u l=5u
xcdummy_28 vss vss cap_cmim w=5u l=5u
xcdummy_29 vss vss cap_cmim w=5u l=5u
xcdummy_30 vss vss cap_cmim w=5u l=5u
xcdummy_31 vss vss cap_cmim w=5u l=5u
xcdummy_32 vss vss cap_cmim w=5u l=5u
xcdummy_33 vss vss cap_cmim w=5u l=5u
xcdummy_34 vss vss cap_cmim w=5u l=5u
xcdummy_35 vss vss cap_cmim w=5u l=5u
xcdummy_36 vss vss cap_cmim w=5u l=5u
xcdummy_37 vss vss cap_cmim w=5u l=5u
xcdummy_38 vss vss cap_cmim w=5u l=5u
xcdummy_39 vss vss cap_cmim w=5u l=5u
xcdummy_40 vss vss cap_cmim w=5u l=5u
xcdummy_41 vss vss cap_cmim w=5u l=5u
xcdummy_42 vss vss cap_cmim w=5u l=5u
xcdummy_43 vss vss cap_cmim w=5u l=5u
xcdummy_44 vss vss cap_cmim w=5u l=5u
xcdummy_45 vss vss cap_cmim w=5u l=5u
xcdummy_46 vss vss cap_cmim w=5u l=5u
xcdummy_47 vss vss cap_cmim w=5u l=5u

.ends cdac
