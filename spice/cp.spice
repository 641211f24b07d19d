* Current-steering charge pump
.subckt cp vdd vss up upb dn dnb vctrl vbuf vforce icp0 icp1 ibias

* mirror the input in 5 uA units
* Units run in moderate inversion so that they saturate within 0.3 V. The legs and the replica use
* units of 2.5 uA, half the input's, to hold the loop's phase margin at the slow corner. They are drawn
* 10% over half width because narrow devices carry less than their share.
xbn1 ibias ibias vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
xbn2 pbias ibias vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
xbp1 pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=2
xcbn ibias vss cap_cmim w=18u l=18u    ; 0.5 pF, holds the gate line while legs switch

* bias the amplifier tails
xbn3 pfix ibias vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
xbp2 pfix pfix vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=2

* copy one leg pair at vctrl
* The error amplifier moves pbias until the replica's source and sink agree at the present control
* voltage, so up and down match across the window although neither source saturates well at its end.
xrp1 rep_su pbias vdd vdd sg13_lv_pmos w=4.4u l=2u as=1.496p ad=1.496p ps=9.48u pd=9.48u m=2
xrp2 rep vss rep_su vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u    ; a fifth of the steering switch for 5 uA
xrn2 rep vdd rep_sd vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrn1 rep_sd ibias vss vss sg13_lv_nmos w=2.2u l=2u as=0.748p ad=0.748p ps=5.08u pd=5.08u m=2
xcrep rep vss cap_cmim w=36.5u l=36.5u    ; 2 pF, dominant pole of the replica loop

* trim pbias from the replica, complementary inputs
* Loads use l = 2 um because their drains sit far from their diodes' and would give tens of mV of offset.
xet1 etn ibias vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
xea1 ed1 rep etn vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xea2 pbias vctrl etn vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xel1 ed1 ed1 vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xel2 pbias ed1 vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xet2 etp pfix vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=2
xep1 ed2 rep etp etp sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xep2 pbias vctrl etp etp sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xel3 ed2 ed2 vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xel4 pbias ed2 vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* decode force and trim
* Every leg is turned off while vforce is asserted, so the reference only has to hold the filter.
xlv1 forceb vforce vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlv2 forceb vforce vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xli1 icp0b icp0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xli2 icp0b icp0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xli3 icp1b icp1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xli4 icp1b icp1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xle1 en0_mid vforce vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xle2 en0 icp0b en0_mid vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xle3 en0 vforce vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xle4 en0 icp0b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xle5 en0b en0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xle6 en0b en0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xle7 en1_mid vforce vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xle8 en1 icp1b en1_mid vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xle9 en1 vforce vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xle10 en1 icp1b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xle11 en1b en1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xle12 en1b en1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* switch the sink leg gates
xgn1 gn_base forceb ibias vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgn2 gn_base vforce vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgn3 gn_0 en0 ibias vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgn4 gn_0 en0b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgn5 gn_1 en1 ibias vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgn6 gn_1 en1b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch the source leg gates
xgp1 gp_base forceb pbias vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgp2 gp_base vforce pbias vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgp3 gp_base forceb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgp4 gp_0 en0 pbias vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgp5 gp_0 en0b pbias vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgp6 gp_0 en0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgp7 gp_1 en1 pbias vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgp8 gp_1 en1b pbias vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgp9 gp_1 en1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sink 17.5 uA plus 7.5 and 15 uA legs
xdn1 sd gn_base vss vss sg13_lv_nmos w=2.2u l=2u as=0.748p ad=0.748p ps=5.08u pd=5.08u m=7
xdn2 sd gn_0 vss vss sg13_lv_nmos w=2.2u l=2u as=0.748p ad=0.748p ps=5.08u pd=5.08u m=3
xdn3 sd gn_1 vss vss sg13_lv_nmos w=2.2u l=2u as=0.748p ad=0.748p ps=5.08u pd=5.08u m=6

* source 17.5 uA plus 7.5 and 15 uA legs
xup1 su gp_base vdd vdd sg13_lv_pmos w=4.4u l=2u as=1.496p ad=1.496p ps=9.48u pd=9.48u m=7
xup2 su gp_0 vdd vdd sg13_lv_pmos w=4.4u l=2u as=1.496p ad=1.496p ps=9.48u pd=9.48u m=3
xup3 su gp_1 vdd vdd sg13_lv_pmos w=4.4u l=2u as=1.496p ad=1.496p ps=9.48u pd=9.48u m=6

* steer into vctrl or the dummy branch
xsu1 vctrl upb su vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsu2 vbuf up su vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsd1 vctrl dn sd vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsd2 vbuf dnb sd vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* follow vctrl on vbuf, complementary inputs
* Each tail carries 100 uA because the buffer must source or sink the whole pump current while only
* one of up and dn is on. The n pair covers the upper half of the window and the p pair the lower half.
xnt ntail ibias vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=20
xna1 nd1 vctrl ntail vss sg13_lv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xna2 vbuf vbuf ntail vss sg13_lv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xnl1 nd1 nd1 vdd vdd sg13_lv_pmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u
xnl2 vbuf nd1 vdd vdd sg13_lv_pmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u
xpt ptail pfix vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=20
xpa1 pd1 vctrl ptail ptail sg13_lv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u    ; body on the tail lowers the threshold at the top of the range
xpa2 vbuf vbuf ptail ptail sg13_lv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xpl1 pd1 pd1 vss vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xpl2 vbuf pd1 vss vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xcvb vbuf vss cap_cmim w=36.5u l=36.5u    ; 2 pF, absorbs the step of each short pulse

* make the 0.55 V force reference
xrf1 vdd vref vss rppd w=1u l=33.3u    ; divider draws 75 uA only while forcing
xrf2 vref vref_low vss rppd w=1u l=27.7u
xrf3 vref_low vforce vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* connect vctrl to the reference
* The middle of the two series gates is parked at vbuf while open, so the inner gate sees only a
* few mV. The inner gate is an n device alone because a p drain on vctrl leaks about 1 nA at 125 C.
xft1 fmid vforce vref vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xft2 fmid forceb vref vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xft3 vctrl vforce fmid vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u    ; passes 0.55 V with 0.6 V of drive at 1.14 V
xft5 fmid forceb vbuf vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xft6 fmid vforce vbuf vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* add estimated wire capacitance, 1 fF per 10 um
cw_su su vss 5f
cw_sd sd vss 5f
cw_ibias ibias vss 10f
cw_pbias pbias vss 10f
cw_rep rep vss 3f
cw_vref vref vss 5f
.ends cp
