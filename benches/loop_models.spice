* Biar phase-domain ring and divider

* The ring's input mirror as it loads the bias output
.subckt ring_bias_load vdd vss ibias
xdiode ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgates2 vdd ibias vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=33
xgates4 vdd ibias vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=31
.ends ring_bias_load

* Ring and divider for the settling run
* The deck defines ring_phase_osc, a d_osc whose table is the ring's fitted frequency over N at the
* corner. fb leaves through a kit buffer, so the detector sees a real edge.
.subckt ring_phase vdd vss vctrl ibias fb
.param cin=0.2p

* load vctrl and the bias as the ring does
cin vctrl vss {cin}
xbias vdd vss ibias ring_bias_load

* divide the fitted frequency and drive fb
.model ring_phase_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=50p t_fall=50p)
aosc vctrl count ring_phase_osc
adac [count] [div] ring_phase_dac
rdiv div divin 500
xbuf fb divin vdd vss sg13g2_buf_2
.ends ring_phase
