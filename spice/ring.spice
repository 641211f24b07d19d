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
xc0 node plate0 cap_cmim w=1.85u l=1.85u ; unit step near 5 percent of the node capacitance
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

* Buffer pd and invert the codes
xmnipd1 pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpipd1 pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnipd2 pdbuf pdb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the header gates
xmpipd2 pdbuf pdb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnic0 code0b code0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpic0 code0b code0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnic1 code1b code1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpic1 code1b code1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnic2 code2b code2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpic2 code2b code2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnic3 code3b code3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpic3 code3b code3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnic4 code4b code4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpic4 code4b code4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnitr trialb trial vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpitr trialb trial vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
xcd vddr vss cap_cmim w=40u l=40u ; 2.4 pF carries the ring edges
xmz vddr pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; grounds vddr in power-down for a known start

* Sink current during the step
* The sink is a scaled replica of the main leg in saturation, so its current times the
* main leg resistance, and with it the calibration step, holds across corners.
xmk1 sink pdbuf vddr vddr sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=5 ; one eighth of the main leg, a step near 52 mV
xmk2 sink cal_step vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=5

* Mirror the bias current into the fixed tail part
xmb0 ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; l = 0.5 um for mirror matching
xmb1 pbias ibias vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=32 ; fixed part of the tail

* Convert the control voltage
* A wide degenerated NMOS runs in moderate inversion, so it still conducts at 0.3 V and
* the fixed current above keeps the oscillator gain near proportional to frequency.
xmv pbias vctrl degen vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=39 ; wide for a low turn-on voltage
xrv degen vss vss rppd w=0.5u l=2.1u

* Cancel the threshold drift
* A quarter-size replica of the converter is held at 0.3 V and 1.8 times its current is
* returned to pbias. The tail current at low control then falls slightly with temperature,
* which cancels the speed-up of the stages when hot.
xmr0 fdiode ibias vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr4 fdiode fdiode vddr vddr sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr5 vfloor fdiode vddr vddr sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long, so vfloor ignores vddr
xrr vfloor vss vss rppd w=0.5u l=57.7u ; 0.3 V at 10 uA
xmr1 rdiode vfloor rdegen vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=10
xrd rdegen vss vss rppd w=0.5u l=8.19u
xmr2 rdiode rdiode vddr vddr sg13_lv_pmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr3 pbias rdiode vddr vddr sg13_lv_pmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=7 ; return gain sets the cancellation

* Bias the tails
xmd1 pbias pbias vddr vddr sg13_lv_pmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=16
xmd2 nbias pbias vddr vddr sg13_lv_pmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=16
xmd3 nbias nbias vss vss sg13_lv_nmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=16

* Add tail current that rises with vddr
* Each leg sinks pbias/R to ground and returns (vddr - pbias)/R from vddr. pbias follows
* vddr, so the returned current holds still while the sunk one follows the supply, and the
* two cancel at nominal supply. The trial leg takes the sign opposite to code4.
xrpt pbias apt vss rppd w=0.5u l=34.77u
xmpat apt trial bpt vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpbt bpt code4 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrrt cpt pbias vss rppd w=0.5u l=33.02u
xmpct cpt trialb dpt vddr sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmpdt dpt code4b vddr vddr sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrp0 pbias ap0 vss rppd w=0.5u l=17.25u
xmpa0 ap0 code0 bp0 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpb0 bp0 code4b vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrr0 cp0 pbias vss rppd w=0.5u l=16.37u
xmpc0 cp0 code0b dp0 vddr sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmpd0 dp0 code4 vddr vddr sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrp1 pbias ap1 vss rppd w=0.5u l=8.49u
xmpa1 ap1 code1 bp1 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
xmpb1 bp1 code4b vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
xrr1 cp1 pbias vss rppd w=0.5u l=8.05u
xmpc1 cp1 code1b dp1 vddr sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=2
xmpd1 dp1 code4 vddr vddr sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=2
xrp2 pbias ap2 vss rppd w=0.5u l=4.11u
xmpa2 ap2 code2 bp2 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4
xmpb2 bp2 code4b vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4
xrr2 cp2 pbias vss rppd w=0.5u l=3.89u
xmpc2 cp2 code2b dp2 vddr sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=4
xmpd2 dp2 code4 vddr vddr sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=4
xrp3 pbias ap3 vss rppd w=0.5u l=1.92u
xmpa3 ap3 code3 bp3 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
xmpb3 bp3 code4b vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
xrr3 cp3 pbias vss rppd w=0.5u l=1.81u
xmpc3 cp3 code3b dp3 vddr sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8
xmpd3 dp3 code4 vddr vddr sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u m=8

* Add tail current that falls with vddr
* Each leg mirrors (vddr - vsg)/R into pbias and sinks an equal constant current from it.
xmqat qnt qnt vddr vddr sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmqbt pbias qnt vddr vddr sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrnt qnt ant vss rppd w=0.5u l=52.92u
xmqct ant trial bnt vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmqdt bnt code4b vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmqet cnt ibias vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmqft dnt trial cnt vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmqgt pbias code4b dnt vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmqa0 qn0 qn0 vddr vddr sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=2
xmqb0 pbias qn0 vddr vddr sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=2
xrn0 qn0 an0 vss rppd w=0.5u l=26.32u
xmqc0 an0 code0 bn0 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmqd0 bn0 code4 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmqe0 cn0 ibias vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
xmqf0 dn0 code0 cn0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmqg0 pbias code4 dn0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmqa1 qn1 qn1 vddr vddr sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4
xmqb1 pbias qn1 vddr vddr sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4
xrn1 qn1 an1 vss rppd w=0.5u l=13.03u
xmqc1 an1 code1 bn1 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
xmqd1 bn1 code4 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
xmqe1 cn1 ibias vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4
xmqf1 dn1 code1 cn1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=2
xmqg1 pbias code4 dn1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=2
xmqa2 qn2 qn2 vddr vddr sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xmqb2 pbias qn2 vddr vddr sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xrn2 qn2 an2 vss rppd w=0.5u l=6.38u
xmqc2 an2 code2 bn2 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4
xmqd2 bn2 code4 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4
xmqe2 cn2 ibias vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
xmqf2 dn2 code2 cn2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4
xmqg2 pbias code4 dn2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4
xmqa3 qn3 qn3 vddr vddr sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=16
xmqb3 pbias qn3 vddr vddr sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=16
xrn3 qn3 an3 vss rppd w=0.5u l=3.06u
xmqc3 an3 code3 bn3 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
xmqd3 bn3 code4 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
xmqe3 cn3 ibias vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=16
xmqf3 dn3 code3 cn3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=8
xmqg3 pbias code4 dn3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=8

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

* Add estimated wire loads, 1 fF per 10 um
cw_vddr vddr vss 20f
cw_pbias pbias vss 6f
cw_nbias nbias vss 6f
cw_r0p r0p vss 3f
cw_r0n r0n vss 3f
cw_r1p r1p vss 3f
cw_r1n r1n vss 3f
cw_r2p r2p vss 3f
cw_r2n r2n vss 3f
cw_r3p r3p vss 3f
cw_r3n r3n vss 3f
.ends ring
