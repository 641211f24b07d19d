Phase buffer testbench

.param vddr = {vdd - 0.01}
.param vlow = 0.2
.param vhigh = {vddr - 0.2}
.param vmid = {vddr / 2}
.param omid = {vdd / 2}
.param t400 = 2.5n
.param t600 = 1.6667n

* supplies and controls
vsup vdd 0 {vdd}
vsuph vddh 0 {1.05 * vdd}
vring vddr 0 {vddr}
vzero lo 0 0
vone hi 0 {vdd}

* ring-like node pairs, trapezoids through RC, 120 ps edges
vp400 sp400 0 pulse({vlow} {vhigh} 0.1n 100p 100p {t400/2 - 100p} {t400})
rp400 sp400 p400 1k
cp400 p400 0 40f
vn400 sn400 0 pulse({vhigh} {vlow} 0.1n 100p 100p {t400/2 - 100p} {t400})
rn400 sn400 n400 1k
cn400 n400 0 40f
vp600 sp600 0 pulse({vlow} {vhigh} 0.1n 100p 100p {t600/2 - 100p} {t600})
rp600 sp600 f600 1k
cp600 f600 0 40f
vm600 f600 p600 0
vn600 sn600 0 pulse({vhigh} {vlow} 0.1n 100p 100p {t600/2 - 100p} {t600})
rn600 sn600 n600 1k
cn600 n600 0 40f

* the same pair for buffers on a supply 5% high, vddr unchanged
rp600h sp600 f600h 1k
cp600h f600h 0 40f
vm600h f600h p600h 0
rn600h sn600 n600h 1k
cn600h n600h 0 40f

* reference through a kit buffer
vref sref 0 pulse(0 {vdd} 1n 100p 100p 19.9n 40n)
xrefbuf ref sref vdd 0 sg13g2_buf_1

* buffers under test, each pair as phases k and k + 4
x400 vdd 0 vddr p400 n400 ref lo out400 phbuf
x400b vdd 0 vddr n400 p400 ref lo out400b phbuf
x600 vdd 0 vddr p600 n600 ref lo out600 phbuf
x600b vdd 0 vddr n600 p600 ref lo out600b phbuf
xbyp vdd 0 vddr p600 n600 ref hi outbyp phbuf
x600h vddh 0 vddr p600h n600h ref lo out600h phbuf
x600hb vddh 0 vddr n600h p600h ref lo out600hb phbuf
xbyph vddh 0 vddr p600h n600h ref hi outbyph phbuf

* loads: buf_8 plus 100 fF of wire
xl400 load400 out400 vdd 0 sg13g2_buf_8
xl400b load400b out400b vdd 0 sg13g2_buf_8
xl600 load600 out600 vdd 0 sg13g2_buf_8
xl600b load600b out600b vdd 0 sg13g2_buf_8
xlbyp loadbyp outbyp vdd 0 sg13g2_buf_8
cw400 out400 0 100f
cw400b out400b 0 100f
cw600 out600 0 100f
cw600b out600b 0 100f
cwbyp outbyp 0 100f
cl400 load400 0 20f
cl400b load400b 0 20f
cl600 load600 0 20f
cl600b load600b 0 20f
clbyp loadbyp 0 20f
xl600h load600h out600h vddh 0 sg13g2_buf_8
xl600hb load600hb out600hb vddh 0 sg13g2_buf_8
xlbyph loadbyph outbyph vddh 0 sg13g2_buf_8
cw600h out600h 0 100f
cw600hb out600hb 0 100f
cwbyph outbyph 0 100f
cl600h load600h 0 20f
cl600hb load600hb 0 20f
clbyph loadbyph 0 20f

.options method=trap
.tran 5p 85n

* 400 MHz figures, cycles 10 to 14
.meas tran tin_r400 when v(p400)='vmid' rise=10
.meas tran tin_f400 when v(p400)='vmid' fall=10
.meas tran tout_r400 when v(out400)='omid' rise=10
.meas tran tout_f400 when v(out400)='omid' fall=10
.meas tran tout_r400c when v(out400)='omid' rise=14
.meas tran toutb_r400 when v(out400b)='omid' rise=10
.meas tran delay_rise_400_ps param='(tout_r400 - tin_r400) * 1e12'
.meas tran delay_fall_400_ps param='(tout_f400 - tin_f400) * 1e12'
.meas tran duty_out_400_pct param='100 * (tout_f400 - tout_r400) / ((tout_r400c - tout_r400) / 4)'
.meas tran pair_400_deg param='360 * (toutb_r400 - tout_r400) / ((tout_r400c - tout_r400) / 4)'

* 600 MHz figures
.meas tran tin_r600 when v(p600)='vmid' rise=20
.meas tran tin_f600 when v(p600)='vmid' fall=20
.meas tran tout_r600 when v(out600)='omid' rise=20
.meas tran tout_f600 when v(out600)='omid' fall=20
.meas tran tout_r600c when v(out600)='omid' rise=24
.meas tran toutb_r600 when v(out600b)='omid' rise=20
.meas tran delay_rise_600_ps param='(tout_r600 - tin_r600) * 1e12'
.meas tran delay_fall_600_ps param='(tout_f600 - tin_f600) * 1e12'
.meas tran duty_out_600_pct param='100 * (tout_f600 - tout_r600) / ((tout_r600c - tout_r600) / 4)'
.meas tran pair_600_deg param='360 * (toutb_r600 - tout_r600) / ((tout_r600c - tout_r600) / 4)'

* output edges at 600 MHz, 20 to 80 percent
.meas tran tr20 when v(out600)='0.2*vdd' rise=20
.meas tran tr80 when v(out600)='0.8*vdd' rise=20
.meas tran out_rise_ps param='(tr80 - tr20) * 1e12'

* input charge over one full rising edge gives the input capacitance
.meas tran qin integ i(vm600) from=31.6n to=32.4n
.meas tran cin_ff param='qin / (vhigh - vlow) * 1e15'

* the same with vdd 5% high shows how far the load follows vdd
.meas tran qinh integ i(vm600h) from=31.6n to=32.4n
.meas tran cin_shift_pct param='100 * (qinh / qin - 1)'

* bypass path
.meas tran tref_r when v(ref)='omid' rise=2
.meas tran tref_f when v(ref)='omid' fall=2
.meas tran tbyp_r when v(outbyp)='omid' rise=2
.meas tran tbyp_f when v(outbyp)='omid' fall=2
.meas tran bypass_delay_rise_ps param='(tbyp_r - tref_r) * 1e12'
.meas tran bypass_delay_fall_ps param='(tbyp_f - tref_f) * 1e12'
.end
