Comparator testbench

.param step = 2m
.param fine = 0.5m

* supplies, bias current and controls
vsup vdd 0 {vdd}
ib1 vdd ib_mid 10u
ib2 vdd ib_low 10u
ib3 vdd ib_high 10u

* az high for one reference cycle (also at the operating point), step, latch one cycle later; four decisions of 160 ns
vaz az 0 pulse({vdd} 0 40n 0.2n 0.2n 120n 160n)
vlatch latch 0 pulse(0 {vdd} 80n 0.2n 0.2n 20n 160n)

* vbuf moves 5 ns after az falls: +step, -step, +fine, -fine
.param t1 = 45n
.param t2 = 205n
.param t3 = 365n
.param t4 = 525n
vmid bmid 0 pwl(0 0.55 {t1} 0.55 {t1+5n} {0.55+step} {t2} {0.55+step} {t2+5n} 0.55 {t3} 0.55 {t3+5n} {0.55+fine} {t4} {0.55+fine} {t4+5n} 0.55)
vlow blow 0 pwl(0 0.3 {t1} 0.3 {t1+5n} {0.3+step} {t2} {0.3+step} {t2+5n} 0.3 {t3} 0.3 {t3+5n} {0.3+fine} {t4} {0.3+fine} {t4+5n} 0.3)
vhigh bhigh 0 pwl(0 0.8 {t1} 0.8 {t1+5n} {0.8+step} {t2} {0.8+step} {t2+5n} 0.8 {t3} 0.8 {t3+5n} {0.8+fine} {t4} {0.8+fine} {t4+5n} 0.8)

* comparators at the middle and both ends of the control window
xmid vdd 0 bmid az latch ib_mid out_mid comparator
xlow vdd 0 blow az latch ib_low out_low comparator
xhigh vdd 0 bhigh az latch ib_high out_high comparator
cmid out_mid 0 5f
clow out_low 0 5f
chigh out_high 0 5f

.options method=trap
.tran 0.2n 640n

* decisions read 30 ns after each latch edge, 1 = vbuf rose
.meas tran mid_up find v(out_mid) at=110n
.meas tran mid_down find v(out_mid) at=270n
.meas tran mid_up_fine find v(out_mid) at=430n
.meas tran mid_down_fine find v(out_mid) at=590n
.meas tran low_up find v(out_low) at=110n
.meas tran low_down find v(out_low) at=270n
.meas tran low_up_fine find v(out_low) at=430n
.meas tran low_down_fine find v(out_low) at=590n
.meas tran high_up find v(out_high) at=110n
.meas tran high_down find v(out_high) at=270n
.meas tran high_up_fine find v(out_high) at=430n
.meas tran high_down_fine find v(out_high) at=590n
.meas tran errors param='(mid_up < vdd/2) + (mid_down > vdd/2) + (mid_up_fine < vdd/2) + (mid_down_fine > vdd/2) + (low_up < vdd/2) + (low_down > vdd/2) + (low_up_fine < vdd/2) + (low_down_fine > vdd/2) + (high_up < vdd/2) + (high_down > vdd/2) + (high_up_fine < vdd/2) + (high_down_fine > vdd/2)'

* switch charge on the sampling node at az release, an input-referred offset
.meas tran g1_held find v(xmid.g1) at=39n
.meas tran g1_released find v(xmid.g1) at=44n
.meas tran az_kick_mv param='(g1_released - g1_held) * 1000'

* amplified swing just before the latch edge
.meas tran o3_az find v(xmid.o3) at=39n
.meas tran o3_up find v(xmid.o3) at=79n
.meas tran o3_down find v(xmid.o3) at=239n
.meas tran supply_current avg i(vsup) from=0 to=640n
.end
