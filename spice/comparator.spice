* Auto-zeroed comparator

.subckt comparator vdd vss vbuf az latch ibias out

* mirror the bias current
xmb ibias ibias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; l = 2 um for matching with xmn
xmn pd ibias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpd pd pd vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; a copy of one stage load

* filter the load bias for each stage
* Each stage's loads take their gate from their own RC. On one shared gate node the stages fed back
* to one another, which cut the gain at the decision from about 4000 to 1500, and the bias cell's
* noise set most of the input noise. The capacitors return to vdd, so the load gates follow a vdd
* step at once and the loads keep their current.
xrf1 pd vdd pb1 vss sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 1.1 to 2.4 Mohm over the corners
xcf1 vdd pb1 cap_cmim w=20u l=20u ; pole below 400 kHz, so the auto-zero removes what passes
xrf2 pd vdd pb2 vss sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcf2 vdd pb2 cap_cmim w=10u l=10u
xrf3 pd vdd pb3 vss sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcf3 vdd pb3 cap_cmim w=10u l=10u

* invert az and latch
xmazn azb az vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmazp azb az vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmckn clkb latch vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmckp clkb latch vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sample vbuf
xcs vbuf g1 cap_cmim w=20u l=20u ; 0.6 pF, kT/C near 85 uV

* amplify, first stage
* The input devices have their sources on vss, the side that vbuf is held to, so a vdd step
* after the auto-zero reads only through the loads' output conductance.
xm1 o1 g1 vss vss sg13_lv_nmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 32 um2 keeps the nmos flicker under the pmos cut, w/l = 8 for gm in weak inversion
xl1 o1 pb1 vdd vdd sg13_lv_pmos w=8u l=4u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 20 uA settles the auto-zero loop in 40 ns, l = 4 um for gain
xs1n g1 az o1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; w = 1 um settles the loop in 40 ns and keeps the kick on g1 small
xs1p g1 azb o1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1d g1 azb g1 vss sg13_lv_nmos w=0.23u l=0.13u as=0.0782p ad=0.0782p ps=1.14u pd=1.14u ; dummy, w = 0.23 um centres the kick between the slow cold and fast hot ends

* amplify, second stage
xc2 o1 g2 cap_cmim w=12u l=12u ; 0.2 pF, large against the gate of xm2
xm2 o2 g2 vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; l = 2 um was too slow for the 40 ns decision, its flicker is divided by the first stage gain
xl2 o2 pb2 vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; l = 4 um for gain
xs2n g2 az o2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small switch, its kick is divided by the first stage gain
xs2p g2 azb o2 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* amplify, third stage
xc3 o2 g3 cap_cmim w=12u l=12u
xm3 o3 g3 vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl3 o3 pb3 vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs3n g3 az o3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs3p g3 azb o3 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* restore full swing
* A half copy of the third stage switches at o3's auto-zeroed level. An inverter's threshold sits
* about 0.15 to 0.3 V above it, which would take about 0.2 mV of input to cross when hot and fast.
* Its load has its own RC, because on the diode node the swing of d reached the first stage's load.
xrf4 pd vdd pb4 vss sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcf4 vdd pb4 cap_cmim w=5u l=5u
xm4 d o3 vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; the current density of xm3
xl4 d pb4 vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* capture on the latch rising edge
xtm1n d clkb m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtm1p d latch m vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xima_n mb m vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xima_p mb m vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
ximb_n mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak keeper
ximb_p mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtm2n mf latch m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtm2p mf clkb m vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hold until the next rising edge
xts1n mb latch s vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xts1p mb clkb s vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xisa_n out s vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xisa_p out s vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xisb_n sf out vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xisb_p sf out vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xts2n sf clkb s vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xts2p sf latch s vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* estimated wire, 1 fF per 10 um
cw_g1 g1 vss 2f
cw_o1 o1 vss 3f
cw_o2 o2 vss 3f
cw_o3 o3 vss 2f
cw_pd pd vss 3f
cw_pb1 pb1 vss 2f
cw_pb2 pb2 vss 2f
cw_pb3 pb3 vss 2f
cw_pb4 pb4 vss 1f
cw_az az vss 6f
cw_azb azb vss 6f
cw_latch latch vss 3f
cw_clkb clkb vss 3f
.ends comparator
