* Phase buffer with reference bypass

.subckt phbuf vdd vss vddr inp inn ref bypass out

* sense inp directly
xsn1 a inp vss vss sg13_lv_nmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; l = 0.2 um for trip-point matching
xsp1 a inp vddr vddr sg13_lv_pmos w=1.6u l=0.2u as=0.544p ad=0.544p ps=4.08u pd=4.08u

* sense inn through one more inversion
* Node a is driven equally from both nodes of the pair, so it switches midway between their two
* trip-point crossings, and a trip point away from the crossing moves both edges alike.
xsn2 c inn vss vss sg13_lv_nmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; equal to the inp side, so every ring node sees the same load
xsp2 c inn vddr vddr sg13_lv_pmos w=1.6u l=0.2u as=0.544p ad=0.544p ps=4.08u pd=4.08u
xsn3 a c vss vss sg13_lv_nmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsp3 a c vddr vddr sg13_lv_pmos w=1.6u l=0.2u as=0.544p ad=0.544p ps=4.08u pd=4.08u

* invert the bypass controls
xmn2 bypassb bypass vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static or 25 MHz, so small
xmp2 bypassb bypass vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn3 refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp3 refb ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate the ring path
xmn4 ringb a s4 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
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

* add estimated wire loads, 1 fF per 10 um
cw_a a vss 1f
cw_c c vss 1f
.ends phbuf
