* Phase-frequency detector
.subckt pfd vdd vss ref fb pd vforce up upb dn dnb

* arm up on ref
xupd ref rst yu up upb vdd vss pfd_half

* arm dn on fb
xdnd fb rst yd dn dnb vdd vss pfd_half

* reset once both are set
xrn1 rsta yu nor_mid vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn2 nor_mid yd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn3 rsta yu vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn4 rsta yd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* delay the reset
* The chain uses l = 0.4 um devices so that both outputs stay on for 150 ps or more at the fast
* corner, which keeps the pump out of its dead zone.
xdl1 rstb rsta vdd vdd sg13_lv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdl2 rstb rsta vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl3 rstc rstb vdd vdd sg13_lv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdl4 rstc rstb vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl5 rstd rstc vdd vdd sg13_lv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdl6 rstd rstc vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hold reset while pd or vforce is asserted
* The held reset clears x in both halves and keeps up and dn low, so the detector needs no
* preset and comes out of power-up or band search idle, armed by the next low phase of each input.
xho1 holdm pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xho2 holdb vforce holdm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xho3 holdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xho4 holdb vforce vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl7 rst rstd vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u    ; drives the four reset gates
xdl8 rst rstd rsts vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u    ; doubled for the stack
xdl9 rst holdb vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xdl10 rsts holdb vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* add estimated wire capacitance, 1 fF per 10 um
cw_rst rst vss 3f
cw_yu yu vss 1f
cw_yd yd vss 1f
cw_holdb holdb vss 1f
.ends pfd

* Edge-triggered half with aligned outputs
.subckt pfd_half clk rst y out outb vdd vss

* delay the input for the precharge
* x recharges from the delayed input, so that xn3 is off before x rises at the input's fall.
* Otherwise the two overlap, and the held y would keep the glitch that they give as an output pulse.
xd1 clkb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; light load on ref and fb
xd2 clkb clk vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd3 clkd clkb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd4 clkd clkb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* arm while clk is low, clear on reset
* Node x is dynamic while clkd is high, which it holds for at most half a reference period.
xa1 a1 rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa2 x clkd a1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa3 x rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* fire on the clk edge and hold until reset, y = not(x and (clk or h))
* h is y inverted, so once fired y stays low whatever clk does until the reset clears x. h has an
* inverter of its own. The hold gates on z delayed the rise of upb, which ends the up pulse, more than
* its fall, and moved the lock offset at the slow corner from -8 to -36 ps.
xn1 y clk yh vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; holds y while armed, xn2 drives the reset edge
xn5 yh h vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2 y x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn3 y clk n1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn6 y h n1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; holds y once fired
xn4 n1 x vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh1 h y vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh2 h y vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* drive the output pair, two stages each
* Both outputs come from inverters, with a pass gate standing in for the first stage of out. A pass
* gate driving the pump's switch directly gave its slow edge tails to dn alone, and the dn switch
* turned off early, which put fb 96 ps ahead of ref in lock at the slow corner.
xo1 z y vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xo2 z y vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo3 outb z vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xo4 outb z vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo5 yp vdd y vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo6 yp vss y vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xo7 out yp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xo8 out yp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold the pair complementary
xk1 out outb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk2 out outb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk3 outb out vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk4 outb out vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends pfd_half
