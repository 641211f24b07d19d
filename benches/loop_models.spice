* Biar behavioural block models
* Development models with the ports of the transistor cells, for swapping one
* block at a time in the closed loop. Never used in a sign-off figure.

.subckt bias vdd vss ibias_cp ibias_ring ibias_comp
icp vdd ibias_cp 10u
iring vdd ibias_ring 10u
icomp vdd ibias_comp 10u
.ends bias

.subckt pfd vdd vss ref fb up upb dn dnb
.model pfd_in adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model pfd_out dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model pfd_ff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model pfd_and d_and(rise_delay=150p fall_delay=1p)
.model pfd_inv d_inverter(rise_delay=1p fall_delay=1p)
.model pfd_one d_pullup
.model pfd_zero d_pulldown
ain [ref fb] [dref dfb] pfd_in
aone high pfd_one
azero low pfd_zero
aup high dref low rst dup nup pfd_ff
adn high dfb low rst ddn ndn pfd_ff
arst [dup ddn] rst pfd_and
aout [dup nup ddn ndn] [up upb dn dnb] pfd_out
.ends pfd

.subckt cp vdd vss up upb dn dnb vctrl vbuf vforce icp0 icp1 ibias
.param icp=50u
bpump vss vctrl i={icp*(v(up)-v(dn))/1.2}
bbuf vbuf vss v={v(vctrl)}
rin ibias vss 50k
.ends cp

.subckt lf vctrl vss
rz vctrl mid 11k
c1 mid vss 60p
c2 vctrl vss 2.5p
.ends lf

.subckt ring vdd vss vctrl band0 band1 band2 band3 code0 code1 code2 code3 code4 trial cal_step pd
+ ibias r0p r0n r1p r1n r2p r2n r3p r3n
.param f0=600e6 kv=420e6 v0=0.55 edge=4
bfreq vss phase i={f0 + kv*(v(vctrl)-v0)}
cphase phase vss 1
rin ibias vss 50k
br0p r0p vss v={1.2*(0.5+0.5*tanh(edge*sin(2*pi*(v(phase)-0/8))))}
br1n r1n vss v={1.2*(0.5+0.5*tanh(edge*sin(2*pi*(v(phase)-1/8))))}
br2p r2p vss v={1.2*(0.5+0.5*tanh(edge*sin(2*pi*(v(phase)-2/8))))}
br3n r3n vss v={1.2*(0.5+0.5*tanh(edge*sin(2*pi*(v(phase)-3/8))))}
br0n r0n vss v={1.2*(0.5+0.5*tanh(edge*sin(2*pi*(v(phase)-4/8))))}
br1p r1p vss v={1.2*(0.5+0.5*tanh(edge*sin(2*pi*(v(phase)-5/8))))}
br2n r2n vss v={1.2*(0.5+0.5*tanh(edge*sin(2*pi*(v(phase)-6/8))))}
br3p r3p vss v={1.2*(0.5+0.5*tanh(edge*sin(2*pi*(v(phase)-7/8))))}
.ends ring

.subckt divider_buffer vdd vss in out
cin in vss 2f
rout out vss 1meg
.ends divider_buffer

.subckt divider vdd vss in p0 p1 p2 p3 fb
.param ndiv=24
.model div_in adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model div_out dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.model div_n d_fdiv(div_factor={ndiv} high_cycles={ndiv/2} i_count=0 rise_delay=1p fall_delay=1p)
cin in vss 2f
ain [in] [din] div_in
adiv din dfb div_n
aout [dfb] [fb] div_out
.ends divider

.subckt phbuf vdd vss in bypass_in bypass out
cin in vss 3f
bout out vss v={1.2*(0.5+0.5*tanh(20*(v(in)-0.6)))}
.ends phbuf

.subckt comparator vdd vss vbuf az latch ibias out
rin ibias vss 50k
rout out vss 1meg
.ends comparator
