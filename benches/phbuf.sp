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
vn400 sn400 0 pulse({vhigh} {vlow} 0.1n 100p 100p {t400/2 - 100p} {t400})
vp600 sp600 0 pulse({vlow} {vhigh} 0.1n 100p 100p {t600/2 - 100p} {t600})
vn600 sn600 0 pulse({vhigh} {vlow} 0.1n 100p 100p {t600/2 - 100p} {t600})

* buffer inputs through 1 kohm and 40 fF
rq400p sp400 q400p 1k
cq400p q400p 0 40f
rq400n sn400 q400n 1k
cq400n q400n 0 40f
rq600p sp600 fq600 1k
cq600p fq600 0 40f
vmq600 fq600 q600p 0
rq600n sn600 q600n 1k
cq600n q600n 0 40f
rb600p sp600 b600p 1k
cb600p b600p 0 40f
rb600n sn600 b600n 1k
cb600n b600n 0 40f

* the same pair for a buffer on a supply 5% high, vddr unchanged
rq600hp sp600 fq600h 1k
cq600hp fq600h 0 40f
vmq600h fq600h q600hp 0
rq600hn sn600 q600hn 1k
cq600hn q600hn 0 40f

* reference through a kit buffer
vref sref 0 pulse(0 {vdd} 1n 100p 100p 19.9n 40n)
xrefbuf ref sref vdd 0 sg13g2_buf_1

* buffers under test, each serving phases k and k + 4
xq400 vdd 0 vddr q400p q400n ref lo outq400 outq400b phbuf
xq600 vdd 0 vddr q600p q600n ref lo outq600 outq600b phbuf
xqbyp vdd 0 vddr b600p b600n ref hi outqbyp outqbypb phbuf
xq600h vddh 0 vddr q600hp q600hn ref lo outq600h outq600hb phbuf

* loads: buf_8 plus 100 fF of wire
xlq400 loadq400 outq400 vdd 0 sg13g2_buf_8
cwq400 outq400 0 100f
clq400 loadq400 0 20f
xlq400b loadq400b outq400b vdd 0 sg13g2_buf_8
cwq400b outq400b 0 100f
clq400b loadq400b 0 20f
xlq600 loadq600 outq600 vdd 0 sg13g2_buf_8
cwq600 outq600 0 100f
clq600 loadq600 0 20f
xlq600b loadq600b outq600b vdd 0 sg13g2_buf_8
cwq600b outq600b 0 100f
clq600b loadq600b 0 20f
xlqbyp loadqbyp outqbyp vdd 0 sg13g2_buf_8
cwqbyp outqbyp 0 100f
clqbyp loadqbyp 0 20f
xlqbypb loadqbypb outqbypb vdd 0 sg13g2_buf_8
cwqbypb outqbypb 0 100f
clqbypb loadqbypb 0 20f
xlq600h loadq600h outq600h vddh 0 sg13g2_buf_8
cwq600h outq600h 0 100f
clq600h loadq600h 0 20f
xlq600hb loadq600hb outq600hb vddh 0 sg13g2_buf_8
cwq600hb outq600hb 0 100f
clq600hb loadq600hb 0 20f

.options method=trap
.tran 5p 85n

* 400 MHz figures, cycles 10 to 14
.meas tran tin_r400 when v(q400p)='vmid' rise=10
.meas tran tin_f400 when v(q400p)='vmid' fall=10
.meas tran tout_r400 when v(outq400)='omid' rise=10
.meas tran tout_f400 when v(outq400)='omid' fall=10
.meas tran tout_r400c when v(outq400)='omid' rise=14
.meas tran toutb_r400 when v(outq400b)='omid' rise=10
.meas tran delay_rise_400_ps param='(tout_r400 - tin_r400) * 1e12'
.meas tran delay_fall_400_ps param='(tout_f400 - tin_f400) * 1e12'
.meas tran duty_400_pct param='100 * (tout_f400 - tout_r400) / ((tout_r400c - tout_r400) / 4)'
.meas tran spacing_400_deg param='360 * (toutb_r400 - tout_r400) / ((tout_r400c - tout_r400) / 4)'

* 600 MHz figures
.meas tran tin_r600 when v(q600p)='vmid' rise=20
.meas tran tin_f600 when v(q600p)='vmid' fall=20
.meas tran tout_r600 when v(outq600)='omid' rise=20
.meas tran tout_f600 when v(outq600)='omid' fall=20
.meas tran tout_r600c when v(outq600)='omid' rise=24
.meas tran toutb_r600 when v(outq600b)='omid' rise=20
.meas tran toutb_f600 when v(outq600b)='omid' fall=21
.meas tran delay_rise_600_ps param='(tout_r600 - tin_r600) * 1e12'
.meas tran delay_fall_600_ps param='(tout_f600 - tin_f600) * 1e12'
.meas tran duty_600_pct param='100 * (tout_f600 - tout_r600) / ((tout_r600c - tout_r600) / 4)'
.meas tran duty_600b_pct param='100 * (toutb_f600 - toutb_r600) / ((tout_r600c - tout_r600) / 4)'
.meas tran spacing_600_deg param='360 * (toutb_r600 - tout_r600) / ((tout_r600c - tout_r600) / 4)'

* output edges at 600 MHz, 20 to 80 percent
.meas tran tr20 when v(outq600)='0.2*vdd' rise=20
.meas tran tr80 when v(outq600)='0.8*vdd' rise=20
.meas tran out_rise_ps param='(tr80 - tr20) * 1e12'

* input charge over one full rising edge gives the ring node's load
.meas tran qin integ i(vmq600) from=31.6n to=32.4n
.meas tran cin_ff param='qin / (vhigh - vlow) * 1e15'

* the same with vdd 5% high shows how far the load follows vdd
.meas tran qinh integ i(vmq600h) from=31.6n to=32.4n
.meas tran cin_shift_pct param='100 * (qinh / qin - 1)'

* bypass path
.meas tran tref_r when v(ref)='omid' rise=2
.meas tran tref_f when v(ref)='omid' fall=2
.meas tran tbyp_r when v(outqbyp)='omid' rise=2
.meas tran tbyp_f when v(outqbyp)='omid' fall=2
.meas tran tbypb_r when v(outqbypb)='omid' rise=2
.meas tran bypass_delay_rise_ps param='(tbyp_r - tref_r) * 1e12'
.meas tran bypass_delay_fall_ps param='(tbyp_f - tref_f) * 1e12'
.meas tran bypass_skew_ps param='(tbypb_r - tbyp_r) * 1e12'
.end
