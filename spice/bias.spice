* Beta-multiplier bias

.subckt bias vdd vss ibias_cp ibias_ring ibias_comp

* mirror with equal vsd on every source
xmp1 x1 vp vdd vdd sg13_lv_pmos w=4u l=1u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; w/l = 16 keeps vsg low at 1.14 V
xmpc1 vn vpc x1 vdd sg13_lv_pmos w=4u l=1u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp2 x2 vp vdd vdd sg13_lv_pmos w=4u l=1u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpc2 vp vpc x2 vdd sg13_lv_pmos w=4u l=1u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wide-swing diode, so x2 sits with x1

* set the current with K = 4 and R
xmn1 vn vn vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; l = 2 um for matching with xmn2
xmn2 y2 vn sr vss sg13_lv_nmos w=4u l=2u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr sr vss vss rppd w=1u l=34u ; 8.8 kohm for 10 uA
xmnc2 vp vnc y2 vss sg13_lv_nmos w=4u l=1u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* regulate the K branch cascode
* At the fast corner and 125 C xmn2 has only 0.1 V across it and its current moves 0.5% per
* 1 mV of y2. The feed of xmaux is therefore cascoded, so that y2 does not follow vdd.
xmpn xn vp vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpnc vnc vpc xn vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; saturated at 1.08 V and -40 C, with 0.17 V or more across each device
xmaux vnc y2 vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; the long-channel nmos here has an early voltage near 2 V, so a plain cascode is not enough

* bias the pmos cascodes
xmbp vpc vpc vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; w/l = 1/4 leaves 0.2 V across the sources
xmsp vpc vn vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start from zero current
xms2 s vss vdd vdd sg13_lv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak pull-up, well under 1 uA
xms3 s vn vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The pull-downs have their sources on sr, which holds each gate 0.05 to 0.11 V below its source
* in operation. With sources on vss their leakage when hot grew with vdd and added 0.003 to the
* sensitivity.
xms1 vp s sr vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms4 vpc s sr vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hold vp to vdd at high frequency
xcvp vdd vp cap_cmim w=16u l=16u

* source the three outputs
xmpo1 xo1 vp vdd vdd sg13_lv_pmos w=4u l=1u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpco1 ibias_cp vpc xo1 vdd sg13_lv_pmos w=4u l=1u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpo2 xo2 vp vdd vdd sg13_lv_pmos w=4u l=1u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpco2 ibias_ring vpc xo2 vdd sg13_lv_pmos w=4u l=1u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpo3 xo3 vp vdd vdd sg13_lv_pmos w=4u l=1u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpco3 ibias_comp vpc xo3 vdd sg13_lv_pmos w=4u l=1u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* estimated wire to the consumers, 1 fF per 10 um
cw_cp ibias_cp vss 30f
cw_ring ibias_ring vss 30f
cw_comp ibias_comp vss 20f
.ends bias
