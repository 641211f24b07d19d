* Biar analog top
.subckt biar_core vdd vss ref fb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ band0 band1 band2 band3 code0 code1 code2 code3 code4 trial cal_step
+ p0 p1 p2 p3 icp0 icp1 vforce az latch comp_out pd bypass null_sample

* bias
xbias vdd vss ibias_cp ibias_ring ibias_comp bias

* phase detector and pump
xpfd vdd vss ref fb pd vforce up upb dn dnb pfd
xcp vdd vss up upb dn dnb vctrl vbuf vforce icp0 icp1 ibias_cp cp
xlf vctrl vss lf

* oscillator
xring vdd vss vctrl band0 band1 band2 band3 code0 code1 code2 code3 code4 trial cal_step pd null_sample
+ ibias_ring r0p r0n r1p r1n r2p r2n r3p r3n vddr ring

* calibration comparator
xcomp vdd vss vbuf az latch ibias_comp comp_out comparator

* feedback divider and its seven dummy buffers
xdiv vdd vss vddr r0p p0 p1 p2 p3 fb divider
xdum1 vdd vss vddr r1n dum1 divider_buffer
xdum2 vdd vss vddr r2p dum2 divider_buffer
xdum3 vdd vss vddr r3n dum3 divider_buffer
xdum4 vdd vss vddr r0n dum4 divider_buffer
xdum5 vdd vss vddr r1p dum5 divider_buffer
xdum6 vdd vss vddr r2n dum6 divider_buffer
xdum7 vdd vss vddr r3p dum7 divider_buffer

* phase buffers, each serving phases k and k + 4 from its node pair
xph0 vdd vss vddr r0p r0n ref bypass ph0 ph4 phbuf
xph1 vdd vss vddr r1n r1p ref bypass ph1 ph5 phbuf
xph2 vdd vss vddr r2p r2n ref bypass ph2 ph6 phbuf
xph3 vdd vss vddr r3n r3p ref bypass ph3 ph7 phbuf

* estimated wire loads, 1 fF per 10 um
cw_ref ref vss 30f
cw_fb fb vss 15f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_vctrl vctrl vss 15f
cw_vbuf vbuf vss 10f
cw_vddr vddr vss 10f
cw_r0p r0p vss 6f
cw_r0n r0n vss 6f
cw_r1p r1p vss 6f
cw_r1n r1n vss 6f
cw_r2p r2p vss 6f
cw_r2n r2n vss 6f
cw_r3p r3p vss 6f
cw_r3n r3n vss 6f
* The dummy outputs carry the wire and a stand-in for the first divider cell's clock gates, so
* each dummy draws the same charge from its ring node as the divider's own buffer draws from r0p.
cw_dum1 dum1 vss 9f
cw_dum2 dum2 vss 9f
cw_dum3 dum3 vss 9f
cw_dum4 dum4 vss 9f
cw_dum5 dum5 vss 9f
cw_dum6 dum6 vss 9f
cw_dum7 dum7 vss 9f
.ends biar_core
