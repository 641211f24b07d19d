* Biar loop on behavioural blocks
.param vdd=1.2 ndiv=24 fref=25e6 icp=50e-6 rz=11k c1=60p c2=2.5p
.param fvco=600e6 kvco={0.7*fvco} vlock=0.55 tshift=1n treset=150p

* reference, displaced by tshift
vref ref 0 pulse(0 {vdd} {tshift} 50p 50p {0.5/fref-50p} {1/fref})

* tristate PFD with reset delay
.model a2d adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model d2a dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.model ff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model and2 d_and(rise_delay={treset} fall_delay=1p)
aref [ref fb] [dref dfb] a2d
ahigh hi d_pullup
.model d_pullup d_pullup
aup hi dref nul rst dup dupb ff
adn hi dfb nul rst ddn ddnb ff
.model d_pulldown d_pulldown
anul nul d_pulldown
arst [dup ddn] rst and2
aout [dup ddn] [up dn] d2a

* charge pump into the second-order filter
bcp 0 vctrl i={icp*(v(up)-v(dn))}
rz vctrl vz {rz}
cz vz 0 {c1}
cp vctrl 0 {c2}

* oscillator phase in cycles, gain proportional to frequency
bvco 0 phase i={fvco + kvco*(v(vctrl)-vlock)}
cph phase 0 1
rph phase 0 1e12

* divider: fb rises once every ndiv cycles
bfb fb 0 v={vdd*(v(phase)/ndiv - floor(v(phase)/ndiv) < 0.5 ? 1 : 0)}

.ic v(vctrl)={vlock} v(vz)={vlock} v(phase)=0
.options method=trap
.tran 20p 4u uic
.control
run
wrdata loop_behavioural.txt v(ref) v(fb) v(vctrl)
meas tran tfb_last when v(fb)=0.6 rise=99
meas tran tref_last when v(ref)=0.6 rise=99
print tref_last-tfb_last
.endc
.end
