* Phase buffers with reference bypass

.subckt phbuf vdd vss vddr inp inn ref bypass outp outn

* sense the pair
* Every device here sets exactly one of the two crossings, so one sensor serves phases k and k + 4
* and each device gets twice the gate area of a single buffer at the same ring load.
xns1 a inp vss vss sg13_lv_nmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; l = 0.2 um for trip-point matching
xps1 a inp vddr vddr sg13_lv_pmos w=1.6u l=0.2u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xns2 b inn vss vss sg13_lv_nmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xps2 b inn vddr vddr sg13_lv_pmos w=1.6u l=0.2u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xns3 e inp vss vss sg13_lv_nmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xps3 e inp vddr vddr sg13_lv_pmos w=1.6u l=0.2u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xns4 f inn vss vss sg13_lv_nmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xps4 f inn vddr vddr sg13_lv_pmos w=1.6u l=0.2u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* cross the pair
xns5 a f vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xps5 a f vddr vddr sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xns6 b e vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xps6 b e vddr vddr sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* latch the pair
xns7 a b vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; half strength, sharpens a and b without holding them
xps7 a b vddr vddr sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xns8 b a vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xps8 b a vddr vddr sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* invert the bypass controls
xmn2 bypassb bypass vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static or 25 MHz, so small
xmp2 bypassb bypass vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn3 refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp3 refb ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate the reference path
xmn6 refg refb s6 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives both merge gates
xmn7 s6 bypass vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp6 refg refb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp7 refg bypass vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate the ring path to outp
xmn4p ringp a sp4 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmn5p sp4 bypassb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmp4p ringp a vdd vdd sg13_lv_pmos w=2.7u l=0.2u as=0.918p ad=0.918p ps=6.08u pd=6.08u ; l = 0.2 um, as 2 nm of length moves a short pmos like 5 to 8 mV of threshold
xmp5p ringp bypassb vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* merge both paths to outp
xmn8p mergep ringp sp8 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn9p sp8 refg vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp8p mergep ringp vdd vdd sg13_lv_pmos w=4.6u l=0.13u as=1.564p ad=1.564p ps=9.88u pd=9.88u ; 4.6 um against the stacked 4 um nmos sets equal edges
xmp9p mergep refg vdd vdd sg13_lv_pmos w=4.6u l=0.13u as=1.564p ad=1.564p ps=9.88u pd=9.88u

* drive the buf_8 and 100 fF of wire on outp
xmn10p outp mergep vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp10p outp mergep vdd vdd sg13_lv_pmos w=10.8u l=0.2u as=3.672p ad=3.672p ps=22.28u pd=22.28u ; l = 0.2 um for the same reason

* gate the ring path to outn
xmn4n ringn b sn4 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmn5n sn4 bypassb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmp4n ringn b vdd vdd sg13_lv_pmos w=2.7u l=0.2u as=0.918p ad=0.918p ps=6.08u pd=6.08u
xmp5n ringn bypassb vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* merge both paths to outn
xmn8n mergen ringn sn8 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn9n sn8 refg vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp8n mergen ringn vdd vdd sg13_lv_pmos w=4.6u l=0.13u as=1.564p ad=1.564p ps=9.88u pd=9.88u
xmp9n mergen refg vdd vdd sg13_lv_pmos w=4.6u l=0.13u as=1.564p ad=1.564p ps=9.88u pd=9.88u

* drive the buf_8 and 100 fF of wire on outn
xmn10n outn mergen vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp10n outn mergen vdd vdd sg13_lv_pmos w=10.8u l=0.2u as=3.672p ad=3.672p ps=22.28u pd=22.28u

* add estimated wire loads, 1 fF per 10 um
cw_a a vss 1f
cw_b b vss 1f
cw_e e vss 1f
cw_f f vss 1f
.ends phbuf
