* Ring oscillator with band bank and supply compensation

.subckt ring_stage vddr vss ip in op on pbias nbias
* Starve both rails
xmpt top pbias vddr vddr sg13_lv_pmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=15 ; l = 0.26 um against flicker noise, one copy of the bias diode
xmnt bot nbias vss vss sg13_lv_nmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=15

* Invert the inputs
xmp1 op ip top vddr sg13_lv_pmos w=11.7u l=0.13u as=3.978p ad=3.978p ps=24.08u pd=24.08u ; minimum length, the slow corner needs the speed
xmn1 op ip bot vss sg13_lv_nmos w=5.85u l=0.13u as=1.989p ad=1.989p ps=12.38u pd=12.38u
xmp2 on in top vddr sg13_lv_pmos w=11.7u l=0.13u as=3.978p ad=3.978p ps=24.08u pd=24.08u
xmn2 on in bot vss sg13_lv_nmos w=5.85u l=0.13u as=1.989p ad=1.989p ps=12.38u pd=12.38u

* Latch the outputs
xmp3 op on top vddr sg13_lv_pmos w=5.2u l=0.13u as=1.768p ad=1.768p ps=11.08u pd=11.08u ; 0.45 of the main inverter, so the common-mode latch state cannot hold at the slow corner
xmn3 op on bot vss sg13_lv_nmos w=2.6u l=0.13u as=0.884p ad=0.884p ps=5.88u pd=5.88u
xmp4 on op top vddr sg13_lv_pmos w=5.2u l=0.13u as=1.768p ad=1.768p ps=11.08u pd=11.08u
xmn4 on op bot vss sg13_lv_nmos w=2.6u l=0.13u as=0.884p ad=0.884p ps=5.88u pd=5.88u
.ends ring_stage

.subckt ring_band node vss band0 band1 band2 band3
* Switch binary-weighted capacitors onto the node
* The least significant plate has 0.8 of its nominal area, because its fringe makes up the rest.
xc0 node plate0 cap_cmim w=1.65u l=1.65u
xm0 plate0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc1 node plate1 cap_cmim w=1.85u l=3.7u
xm1 plate1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
xc2 node plate2 cap_cmim w=3.7u l=3.7u
xm2 plate2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
xc3 node plate3 cap_cmim w=3.7u l=7.4u
xm3 plate3 band3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
.ends ring_band

.subckt ring vdd vss vctrl band0 band1 band2 band3 code0 code1 code2 code3 code4 trial cal_step pd
+ null_sample ibias r0p r0n r1p r1n r2p r2n r3p r3n vddr

* Buffer pd
xmnipd1 pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpipd1 pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnipd2 pdbuf pdb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the header gates
xmpipd2 pdbuf pdb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Drive the branch switches from vddr
* The switch gates set the pairs' drain voltages, so they swing to vddr rather than vdd and
* a header step moves them exactly as a vdd step does.
xmnicode0b code0b code0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpicode0b code0b code0 vddr vddr sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnicode0s code0s code0b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpicode0s code0s code0b vddr vddr sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnicode1b code1b code1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpicode1b code1b code1 vddr vddr sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnicode1s code1s code1b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpicode1s code1s code1b vddr vddr sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnicode2b code2b code2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpicode2b code2b code2 vddr vddr sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnicode2s code2s code2b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpicode2s code2s code2b vddr vddr sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnicode3b code3b code3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpicode3b code3b code3 vddr vddr sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnicode3s code3s code3b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpicode3s code3s code3b vddr vddr sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnicode4b code4b code4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpicode4b code4b code4 vddr vddr sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnicode4s code4s code4b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpicode4s code4s code4b vddr vddr sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnitrialb trialb trial vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpitrialb trialb trial vddr vddr sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnitrials trials trialb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpitrials trials trialb vddr vddr sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Turn the step leg off for pd or cal_step
xmps1 nor1 pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmps2 stepon cal_step nor1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmns1 stepon pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmns2 stepon cal_step vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnist stepg stepon vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpist stepg stepon vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Delay the hold release
* The weak pull-up releases the first stage 7 to 17 ns after pd falls, so vddr and the
* tail bias have settled before the ring is let go.
xmpx hx pd vdd vdd sg13_lv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; l = 5 um sets the delay
xmnx hx pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xchx hx vss cap_cmim w=4u l=4u
xmnih1 hold hx vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpih1 hold hx vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnih2 holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpih2 holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Supply the ring through the header
xmh1 vddr pdbuf vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=40 ; about 10 ohm, so the sink sets most of the step
xmh2 vddr stepg vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=40 ; equal to the main leg, the normal drop stays near 10 mV
xcd vddr vss cap_cmim w=20u l=20u m=4 ; 2.4 pF carries the ring edges, in units of the generator's largest plate
xmz vddr pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; grounds vddr in power-down for a known start

* Sink current during the step
* The sink is a scaled replica of the main leg in saturation, so its current times the
* main leg resistance, and with it the calibration step, holds across corners.
xmk1 sink pdbuf vddr vddr sg13_lv_pmos w=4.3u l=0.13u as=1.462p ad=1.462p ps=9.28u pd=9.28u m=5 ; 0.1075 of the main leg, a step of 52 to 58 mV
xmk2 sink cal_step vss vss sg13_lv_nmos w=4.3u l=0.13u as=1.462p ad=1.462p ps=9.28u pd=9.28u m=5

* Mirror the bias current
xmb0 ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=2 ; l = 0.5 um for mirror matching
xcib ibias vss cap_cmim w=10u l=10u ; holds the mirror gates against the legs' switching
xmb1 pbias ibias vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=2 ; one bias current into the tail, which rises when hot and trims the hot corners

* Convert the control voltage
* A wide degenerated NMOS runs in moderate inversion, so it still conducts at 0.3 V except at
* the slow and cold corners, where the threshold-referenced part below carries the low end.
xmv pbias vctrl degen vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=46 ; wide for a low turn-on voltage
xrv degen vss vss rppd w=0.5u l=1.57u ; sets the gain, about 1 / R above threshold

* Reference the fixed part to a threshold
* The threshold of xmt1 across xrt sets the fixed part of the tail. It is larger at the slow
* process and when cold, where the converter loses current to its own threshold, so the range
* holds at every corner. xmt1 is fed a copy of the tail, so it needs no start-up of its own.
xmt1 tb ta vss vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=15 ; low current density, so tb stays 0.2 V below vddr at 1.14 V and -40 C
xrt ta vss vss rppd w=0.5u l=1.70u
xmt2 pbias tb ta vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=99 ; wide, its gate-source voltage near threshold for headroom
xmt3 tb pbias vddr vddr sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2 ; l = 0.5 um, its current must not follow vddr
xmt4 tb vss vddr vddr sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; keeps the loop out of its zero state, well under 1 uA
xctb tb vss cap_cmim w=5u l=5u

* Start the reference
* xmt2's gate is large, and the copy of a small tail charges it slowly, so tb is pulled up
* while stage 1 is held after power-down. The fixed part settles within 6 ns of the pd release.
xmt5 tb holdb vddr vddr sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Bias the tails
xmd1 pbias pbias vddr vddr sg13_lv_pmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=16
xmd2 nbias pbias vddr vddr sg13_lv_pmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=16
xmd3 nbias nbias vss vss sg13_lv_nmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=16

* Divide vddr for the compensation
* The capacitors keep the divider's ratio to well beyond 300 MHz, so the legs follow vddr as
* fast as the stages do.
xrs1 vddr vs vss rppd w=2u l=11.00u ; 3.2 kohm in all, so vs settles well within the null sample
xrs2 vs vss vss rppd w=2u l=14.00u ; vs near 0.56 of vddr, which leaves the pairs and their tails room at 1.14 V
xcs1 vddr vs cap_cmim w=21u l=21u ; ratio to cs2 and the pair gates equal to rs2 / rs1
xcs2 vs vss cap_cmim w=17.5u l=17.5u

* Sample the null
* While null_sample is high vn takes the divided vddr, and afterwards holds it, so the legs
* cancel at the supply that the ring had when sampled and never follow vddr while it runs.
* A tenth of the hold capacitance goes to vdd, so the legs see a vdd step at 0.82 of a
* header step. The ring's S grows as vddr falls, and the one-sided header step reads the
* ring and the legs above a 1% vdd step, so without this the calibration nulls the header
* step and leaves S of -0.10 to -0.17 by vdd.
xmnsi nsb null_sample vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpsi nsb null_sample vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn vn null_sample vs vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wide, vs near 0.6 V leaves both switches little overdrive
xmsp vn nsb vs vddr sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xch vn vss cap_cmim w=24.7u l=24.7u ; 1 pF in all, holds within 5 mV over 1 ms at 125 C
xchd vn vdd cap_cmim w=8.27u l=8.27u

* Steer the legs by sign
* With code4 low the pairs' vs sides pull from pbias and the tail rises with vddr. The vn
* sides feed the mirror, whose output cancels them at the null. code4 swaps the two.
xmxa1 ca code4b pbias vss sg13_lv_nmos w=32u l=0.13u as=10.88p ad=10.88p ps=64.68u pd=64.68u ; wide, so the pairs keep their drain room at full code
xmxa2 ca code4s mir vss sg13_lv_nmos w=32u l=0.13u as=10.88p ad=10.88p ps=64.68u pd=64.68u
xmxb1 cb code4b mir vss sg13_lv_nmos w=32u l=0.13u as=10.88p ad=10.88p ps=64.68u pd=64.68u
xmxb2 cb code4s pbias vss sg13_lv_nmos w=32u l=0.13u as=10.88p ad=10.88p ps=64.68u pd=64.68u
xmm1 mir mir vddr vddr sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=24 ; l = 0.5 um, its ratio error sets the full-scale move
xmm2 pbias mir vddr vddr sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=24
xmdu dump dump vddr vddr sg13_lv_pmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=32 ; takes the legs that are off, so the pairs never switch off

* Keep the mirror fast at small codes
* A fixed current through the mirror keeps its pole high when few legs use it. An equal sink on
* pbias takes back what the mirror's output returns, so the tail does not move.
xmsm mir nbias vss vss sg13_lv_nmos w=1.35u l=0.26u as=0.459p ad=0.459p ps=3.38u pd=3.38u m=16 ; 16 units, 8 left the pole at 178 MHz for code +2
xmsq pbias nbias vss vss sg13_lv_nmos w=1.35u l=0.26u as=0.459p ad=0.459p ps=3.38u pd=3.38u m=16

* Add leg 0, weight 1
xqa0 sa0 nbias vss vss sg13_lv_nmos w=1.35u l=0.26u as=0.459p ad=0.459p ps=3.38u pd=3.38u ; each side a fixed share of the tail, so a step is a fixed share of the tail
xqb0 sb0 nbias vss vss sg13_lv_nmos w=1.35u l=0.26u as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrd0 sa0 sb0 vss rppd w=0.5u l=20.70u ; between the sources, so it drops nothing at the null; 11 kohm sets the step
xpa0 da0 vs sa0 vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpb0 db0 vn sb0 vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsa0 da0 code0s ca vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsb0 db0 code0s cb vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xua0 da0 code0b dump vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xub0 db0 code0b dump vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Add leg 1, weight 2
xqa1 sa1 nbias vss vss sg13_lv_nmos w=1.35u l=0.26u as=0.459p ad=0.459p ps=3.38u pd=3.38u m=2
xqb1 sb1 nbias vss vss sg13_lv_nmos w=1.35u l=0.26u as=0.459p ad=0.459p ps=3.38u pd=3.38u m=2
xrd1 sa1 sb1 vss rppd w=0.5u l=20.70u m=2
xpa1 da1 vs sa1 vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
xpb1 db1 vn sb1 vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
xsa1 da1 code1s ca vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
xsb1 db1 code1s cb vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
xua1 da1 code1b dump vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
xub1 db1 code1b dump vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2

* Add leg 2, weight 4
xqa2 sa2 nbias vss vss sg13_lv_nmos w=1.35u l=0.26u as=0.459p ad=0.459p ps=3.38u pd=3.38u m=4
xqb2 sb2 nbias vss vss sg13_lv_nmos w=1.35u l=0.26u as=0.459p ad=0.459p ps=3.38u pd=3.38u m=4
xrd2 sa2 sb2 vss rppd w=0.5u l=20.70u m=4
xpa2 da2 vs sa2 vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4
xpb2 db2 vn sb2 vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4
xsa2 da2 code2s ca vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4
xsb2 db2 code2s cb vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4
xua2 da2 code2b dump vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4
xub2 db2 code2b dump vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4

* Add leg 3, weight 8
xqa3 sa3 nbias vss vss sg13_lv_nmos w=1.35u l=0.26u as=0.459p ad=0.459p ps=3.38u pd=3.38u m=8
xqb3 sb3 nbias vss vss sg13_lv_nmos w=1.35u l=0.26u as=0.459p ad=0.459p ps=3.38u pd=3.38u m=8
xrd3 sa3 sb3 vss rppd w=0.5u l=20.70u m=8
xpa3 da3 vs sa3 vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
xpb3 db3 vn sb3 vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
xsa3 da3 code3s ca vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
xsb3 db3 code3s cb vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
xua3 da3 code3b dump vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
xub3 db3 code3b dump vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8

* Add the trial leg, half weight and against code4
xqat sat nbias vss vss sg13_lv_nmos w=0.675u l=0.26u as=0.2295p ad=0.2295p ps=2.03u pd=2.03u
xqbt sbt nbias vss vss sg13_lv_nmos w=0.675u l=0.26u as=0.2295p ad=0.2295p ps=2.03u pd=2.03u
xrdt sat sbt vss rppd w=0.5u l=41.50u
xpat dat vs sat vss sg13_lv_nmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpbt dbt vn sbt vss sg13_lv_nmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsat dat trials cb vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsbt dbt trials ca vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xuat dat trialb dump vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xubt dbt trialb dump vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Close the ring, crossed at stage 0
xs0 vddr vss r3n r3p r0p r0n pbias nbias ring_stage
xs1 vddr vss r0p r0n r1p r1n pbias nbias ring_stage
xs2 vddr vss r1p r1n r2p r2n pbias nbias ring_stage
xs3 vddr vss r2p r2n r3p r3n pbias nbias ring_stage

* Load every node with the band bank
xbr0p r0p vss band0 band1 band2 band3 ring_band
xbr0n r0n vss band0 band1 band2 band3 ring_band
xbr1p r1p vss band0 band1 band2 band3 ring_band
xbr1n r1n vss band0 band1 band2 band3 ring_band
xbr2p r2p vss band0 band1 band2 band3 ring_band
xbr2n r2n vss band0 band1 band2 band3 ring_band
xbr3p r3p vss band0 band1 band2 band3 ring_band
xbr3n r3n vss band0 band1 band2 band3 ring_band

* Hold the first stage, with dummies on the other nodes
xmhn r0p hold vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; overpowers the starved stage 0
xmhp r0n holdb vddr vddr sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmypr0p r0p vddr vddr vddr sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmynr0n r0n vss vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmynr1p r1p vss vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmypr1p r1p vddr vddr vddr sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmynr1n r1n vss vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmypr1n r1n vddr vddr vddr sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmynr2p r2p vss vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmypr2p r2p vddr vddr vddr sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmynr2n r2n vss vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmypr2n r2n vddr vddr vddr sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmynr3p r3p vss vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmypr3p r3p vddr vddr vddr sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmynr3n r3n vss vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmypr3n r3n vddr vddr vddr sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

.ends ring
