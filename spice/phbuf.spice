* Phase buffer with reference bypass

.subckt phbuf vdd vss in bypass_in bypass out

* sense the ring node
xmn1 a in vss vss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; l = 0.26 um for trip-point matching
xmp1 a in vdd vdd sg13_lv_pmos w=2.7u l=0.26u as=0.918p ad=0.918p ps=6.08u pd=6.08u ; w ratio puts the trip point near vddr/2, not vdd/2

* invert the bypass controls
xmn2 bypassb bypass vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static or 25 MHz, so small
xmp2 bypassb bypass vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn3 refb bypass_in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp3 refb bypass_in vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate the ring path
xmn4 ringb a s4 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; w = 1.5 um keeps delay mismatch near 1 ps
xmn5 s4 bypassb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmp4 ringb a vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmp5 ringb bypassb vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* gate the reference path
xmn6 refg refb s6 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn7 s6 bypass vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp6 refg refb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp7 refg bypass vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* merge both paths
xmn8 m ringb s8 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn9 s8 refg vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp8 m ringb vdd vdd sg13_lv_pmos w=4.6u l=0.13u as=1.564p ad=1.564p ps=9.88u pd=9.88u ; 4.6 um against the stacked 4 um nmos sets equal edges
xmp9 m refg vdd vdd sg13_lv_pmos w=4.6u l=0.13u as=1.564p ad=1.564p ps=9.88u pd=9.88u

* drive the buf_8 and 100 fF of wire
xmn10 out m vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp10 out m vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 75 ps output edges at typical
.ends phbuf
