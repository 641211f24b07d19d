Comparator decision testbench

.param fine = 0.5m
.param coarse = 2m

* supply through the package, 1 ohm
vpin pin 0 {vdd}
rpackage pin vdd 1

* step sink like the ring's, about 5 mA from vdd through a kit switch
xrsink vdd sinkr 0 rppd w=4u l=2.4u
xmsink sinkr sinkg 0 0 sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* controls through kit buffers: az high for one 40 ns cycle, latch 40 ns after az falls, 160 ns a decision
* The sink turns on 5 ns after az falls in the cases where vdd falls, and off 5 ns after az falls
* where vdd rises, so each on time spans a falling case and the next, rising, case.
vazin azin 0 pulse({vdd} 0 40n 50p 50p 120n 160n)
vlatchin latchin 0 pulse(0 {vdd} 80n 50p 50p 20n 160n)
vsinkin sinkin 0 pwl(0 0 45n 0 45.05n {vdd} 205n {vdd} 205.05n 0 365n 0 365.05n {vdd} 525n {vdd} 525.05n 0
+ 685n 0 685.05n {vdd} 845n {vdd} 845.05n 0)
xbaz az azin vdd 0 sg13g2_buf_1
xblatch latch latchin vdd 0 sg13g2_buf_1
xbsink sinkg sinkin vdd 0 sg13g2_buf_2
cw_az az 0 10f
cw_latch latch 0 10f

* vbuf moves 5 ns after az falls and returns during the next az
* decisions: -fine (vdd falls), +fine (rises), +fine (falls), -fine (rises), -coarse (falls), +coarse (rises)
.param t0 = 45n
.param t1 = 162n
.param t2 = 205n
.param t3 = 322n
.param t4 = 365n
.param t5 = 482n
.param t6 = 525n
.param t7 = 642n
.param t8 = 685n
.param t9 = 802n
.param t10 = 845n
.param t11 = 962n
vlow srclow 0 pwl(0 0.3 {t0} 0.3 {t0+1n} {0.3-fine} {t1} {0.3-fine} {t1+1n} 0.3 {t2} 0.3 {t2+1n} {0.3+fine}
+ {t3} {0.3+fine} {t3+1n} 0.3 {t4} 0.3 {t4+1n} {0.3+fine} {t5} {0.3+fine} {t5+1n} 0.3 {t6} 0.3 {t6+1n} {0.3-fine}
+ {t7} {0.3-fine} {t7+1n} 0.3 {t8} 0.3 {t8+1n} {0.3-coarse} {t9} {0.3-coarse} {t9+1n} 0.3 {t10} 0.3
+ {t10+1n} {0.3+coarse})
vmid srcmid 0 pwl(0 0.55 {t0} 0.55 {t0+1n} {0.55-fine} {t1} {0.55-fine} {t1+1n} 0.55 {t2} 0.55 {t2+1n} {0.55+fine}
+ {t3} {0.55+fine} {t3+1n} 0.55 {t4} 0.55 {t4+1n} {0.55+fine} {t5} {0.55+fine} {t5+1n} 0.55 {t6} 0.55 {t6+1n} {0.55-fine}
+ {t7} {0.55-fine} {t7+1n} 0.55 {t8} 0.55 {t8+1n} {0.55-coarse} {t9} {0.55-coarse} {t9+1n} 0.55 {t10} 0.55
+ {t10+1n} {0.55+coarse})
vhigh srchigh 0 pwl(0 0.8 {t0} 0.8 {t0+1n} {0.8-fine} {t1} {0.8-fine} {t1+1n} 0.8 {t2} 0.8 {t2+1n} {0.8+fine}
+ {t3} {0.8+fine} {t3+1n} 0.8 {t4} 0.8 {t4+1n} {0.8+fine} {t5} {0.8+fine} {t5+1n} 0.8 {t6} 0.8 {t6+1n} {0.8-fine}
+ {t7} {0.8-fine} {t7+1n} 0.8 {t8} 0.8 {t8+1n} {0.8-coarse} {t9} {0.8-coarse} {t9+1n} 0.8 {t10} 0.8
+ {t10+1n} {0.8+coarse})

* buffer output resistance and wire on each vbuf
rbuflow srclow vbuflow 1k
rbufmid srcmid vbufmid 1k
rbufhigh srchigh vbufhigh 1k
cw_vbuflow vbuflow 0 10f
cw_vbufmid vbufmid 0 10f
cw_vbufhigh vbufhigh 0 10f

* one bias cell for each comparator, its other outputs loaded by the pump and ring mirrors
.subckt biasload vdd vss ibias_comp
xbias vdd vss ibias_cp ibias_ring ibias_comp bias
xcpdiode ibias_cp ibias_cp vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
xcpgates vdd ibias_cp vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=39
xcpcap ibias_cp vss cap_cmim w=18u l=18u
xringdiode ibias_ring ibias_ring vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=2
xringcap ibias_ring vss cap_cmim w=10u l=10u
.ends biasload
xblow vdd 0 iblow biasload
xbmid vdd 0 ibmid biasload
xbhigh vdd 0 ibhigh biasload

* comparators at both ends and the middle of the control window
xlow vdd 0 vbuflow az latch iblow out_low comparator
xmid vdd 0 vbufmid az latch ibmid out_mid comparator
xhigh vdd 0 vbufhigh az latch ibhigh out_high comparator
cw_outlow out_low 0 5f
cw_outmid out_mid 0 5f
cw_outhigh out_high 0 5f

.options method=trap
.control
tran 0.1n 960n

* supply step of the first case
meas tran vdd_before find v(vdd) at=44n
meas tran vdd_after find v(vdd) at=70n
let vdd_step_mv = (vdd_before - vdd_after) * 1000
print vdd_step_mv

* switch charge on the sampling node at az release
meas tran g1_held find v(xmid.g1) at=39n
meas tran g1_released find v(xmid.g1) at=44n
let az_kick_mv = (g1_released - g1_held) * 1000
print az_kick_mv

* decisions read 30 ns after each latch edge, 1 = vbuf rose
let period = 160e-9
let fine_mv = 0.5
let expected = vector(6)
let expected[0] = 0
let expected[1] = 1
let expected[2] = 1
let expected[3] = 0
let expected[4] = 0
let expected[5] = 1
let errors = 0
let offset_mv = 0
foreach level low mid high
  let case = 0
  let delta1 = vector(6)
  while case lt 6
    let read_at = case * period + 110e-9
    let held_at = case * period + 39e-9
    let edge_at = case * period + 79.5e-9
    meas tran decision find v(out_$level) at=$&read_at
    let rose = decision gt (v(vdd)[0] / 2)
    if rose ne expected[case]
      let errors = errors + 1
      echo "wrong decision: $level case $&case"
    end

    * first stage output from the end of az to the latch edge
    meas tran o1_held find v(x{$level}.o1) at=$&held_at
    meas tran o1_edge find v(x{$level}.o1) at=$&edge_at
    let delta1[case] = o1_edge - o1_held
    let case = case + 1
  end

  * offset from each plus and minus fine pair at o1, o1 = G (vin + offset)
  * The first stage stays linear for a few mV at its input, and the later stages' part is
  * divided by its gain.
  let fall = fine_mv * (delta1[2] + delta1[0]) / (delta1[2] - delta1[0])
  let rise = fine_mv * (delta1[1] + delta1[3]) / (delta1[1] - delta1[3])
  let gain = (delta1[2] - delta1[0]) / (2 * fine_mv * 1e-3)
  echo "offset_fall_$level = $&fall"
  echo "offset_rise_$level = $&rise"
  echo "first_gain_$level = $&gain"
  if abs(fall) gt offset_mv
    let offset_mv = abs(fall)
  end
  if abs(rise) gt offset_mv
    let offset_mv = abs(rise)
  end
end
print errors offset_mv
.endc
.end
