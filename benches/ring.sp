Ring oscillator development bench

.param band=4 code=0 sign=0
.param b0={vdd*(band-2*floor(band/2))} b1={vdd*(floor(band/2)-2*floor(band/4))}
.param b2={vdd*(floor(band/4)-2*floor(band/8))} b3={vdd*floor(band/8)}
.param c0={vdd*(code-2*floor(code/2))} c1={vdd*(floor(code/2)-2*floor(code/4))}
.param c2={vdd*(floor(code/4)-2*floor(code/8))} c3={vdd*floor(code/8)}

* Supply the ring apart from its loads, so its own current can be read
vdd vdd 0 {vdd}
vring vring 0 {vdd}

* Bias the ring from the bias cell, its other outputs into their consumers' input diodes
xbias vdd 0 ibias_cp ibias ibias_comp bias
xcpdiode ibias_cp ibias_cp 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
xcompdiode ibias_comp ibias_comp 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Release pd at 5 ns, sample the null until 30 ns and step the control voltage every 15 ns
vctrl vctrl 0 pwl(0 0.30 40n 0.30 40.2n 0.35 55n 0.35 55.2n 0.55 70n 0.55 70.2n 0.75 85n 0.75 85.2n 0.80)
vpd pd 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vns null_sample 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
vcal cal_step 0 0
vtrial trial 0 0
vb0 band0 0 {b0}
vb1 band1 0 {b1}
vb2 band2 0 {b2}
vb3 band3 0 {b3}
vc0 code0 0 {c0}
vc1 code1 0 {c1}
vc2 code2 0 {c2}
vc3 code3 0 {c3}
vc4 code4 0 {vdd*sign}

* Place the ring
xring vring 0 vctrl band0 band1 band2 band3 code0 code1 code2 code3 code4 trial cal_step pd
+ null_sample ibias r0p r0n r1p r1n r2p r2n r3p r3n vddr ring

* Load every node pair with its phase buffer, every phase with a kit buffer, and every node with a
* divider input, the real divider on r0p
xph0 vdd 0 vddr r0p r0n 0 0 ph0 ph4 phbuf
xph1 vdd 0 vddr r1n r1p 0 0 ph1 ph5 phbuf
xph2 vdd 0 vddr r2p r2n 0 0 ph2 ph6 phbuf
xph3 vdd 0 vddr r3n r3p 0 0 ph3 ph7 phbuf
xbuf0 drv0 ph0 vdd 0 sg13g2_buf_8
cw_ph0 ph0 0 100f
xbuf1 drv1 ph1 vdd 0 sg13g2_buf_8
cw_ph1 ph1 0 100f
xbuf2 drv2 ph2 vdd 0 sg13g2_buf_8
cw_ph2 ph2 0 100f
xbuf3 drv3 ph3 vdd 0 sg13g2_buf_8
cw_ph3 ph3 0 100f
xbuf4 drv4 ph4 vdd 0 sg13g2_buf_8
cw_ph4 ph4 0 100f
xbuf5 drv5 ph5 vdd 0 sg13g2_buf_8
cw_ph5 ph5 0 100f
xbuf6 drv6 ph6 vdd 0 sg13g2_buf_8
cw_ph6 ph6 0 100f
xbuf7 drv7 ph7 vdd 0 sg13g2_buf_8
cw_ph7 ph7 0 100f
cw_r0p r0p 0 6f
cw_r1n r1n 0 6f
cw_r2p r2p 0 6f
cw_r3n r3n 0 6f
cw_r0n r0n 0 6f
cw_r1p r1p 0 6f
cw_r2n r2n 0 6f
cw_r3p r3p 0 6f
xdiv vdd 0 vddr r0p 0 0 0 0 fb divider
xd1 vdd 0 vddr r0n d1 divider_buffer
xd2 vdd 0 vddr r1p d2 divider_buffer
xd3 vdd 0 vddr r1n d3 divider_buffer
xd4 vdd 0 vddr r2p d4 divider_buffer
xd5 vdd 0 vddr r2n d5 divider_buffer
xd6 vdd 0 vddr r3p d6 divider_buffer
xd7 vdd 0 vddr r3n d7 divider_buffer
cw_fb fb 0 15f
cw_d1 d1 0 2f
cw_d2 d2 0 2f
cw_d3 d3 0 2f
cw_d4 d4 0 2f
cw_d5 d5 0 2f
cw_d6 d6 0 2f
cw_d7 d7 0 2f


.options method=trap
.tran 20p 100n
.control
set num_threads=1
run

* Time the start from the pd release
meas tran t_start when v(r0p)=0.55 rise=1
meas tran t_r2 when v(r0p)=0.55 rise=2
meas tran t_r3 when v(r0p)=0.55 rise=3
meas tran t_r6 when v(r0p)=0.55 rise=6
meas tran t_r7 when v(r0p)=0.55 rise=7
let start_ns = (t_start-5.1e-9)*1e9
let f_cycle2 = 1/(t_r3-t_r2)/1e6
let f_cycle6 = 1/(t_r7-t_r6)/1e6
print start_ns f_cycle2 f_cycle6

* Read two periods late in each control step
meas tran t1 when v(r0p)=0.55 td=31n rise=1
meas tran t2 when v(r0p)=0.55 td=31n rise=3
meas tran t3 when v(r0p)=0.55 td=47n rise=1
meas tran t4 when v(r0p)=0.55 td=47n rise=3
meas tran t5 when v(r0p)=0.55 td=62n rise=1
meas tran t6 when v(r0p)=0.55 td=62n rise=3
meas tran t7 when v(r0p)=0.55 td=77n rise=1
meas tran t8 when v(r0p)=0.55 td=77n rise=3
meas tran t9 when v(r0p)=0.55 td=92n rise=1
meas tran t10 when v(r0p)=0.55 td=92n rise=3
let f_030 = 2/(t2-t1)/1e6
let f_035 = 2/(t4-t3)/1e6
let f_055 = 2/(t6-t5)/1e6
let f_075 = 2/(t8-t7)/1e6
let f_080 = 2/(t10-t9)/1e6
print f_030 f_035 f_055 f_075 f_080

* Derive the gain as a fraction of f per volt
let kv_low = (f_035-f_030)/0.05/sqrt(f_030*f_035)
let kv_mid = (f_075-f_035)/0.40/f_055
let kv_high = (f_080-f_075)/0.05/sqrt(f_075*f_080)
let tune_pct = 100*(f_080/f_030-1)
print kv_low kv_mid kv_high tune_pct

* Follow the period after the step from 0.35 to 0.55 V
meas tran s1 when v(r0p)=0.55 td=55.2n rise=1
meas tran s2 when v(r0p)=0.55 td=55.2n rise=2
meas tran s3 when v(r0p)=0.55 td=55.2n rise=3
meas tran s4 when v(r0p)=0.55 td=55.2n rise=4
meas tran s5 when v(r0p)=0.55 td=55.2n rise=5
let settle1_pct = 100*(1/(s2-s1)/1e6/f_055-1)
let settle2_pct = 100*(1/(s3-s2)/1e6/f_055-1)
let settle4_pct = 100*(1/(s5-s4)/1e6/f_055-1)
print settle1_pct settle2_pct settle4_pct

* Report the ring supply
meas tran vddr avg v(vddr) from=30n to=40n
meas tran idd avg i(vring) from=30n to=40n
meas tran vsupply avg v(vring) from=30n to=40n
let drop_mv = 1000*(vsupply-vddr)
print drop_mv
rusage
.endc
.end
