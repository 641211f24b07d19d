Bias testbench

* supply: ramp, settle, then plus and minus 5 percent
vsup vdd 0 pwl(0 0 2u {vdd} 10u {vdd} 10.2u {1.05*vdd} 16u {1.05*vdd} 16.2u {0.95*vdd} 22u {0.95*vdd})

* fast ramp on a second copy
vfast vddf 0 pwl(0 0 20n {vdd})

x1 vdd 0 ibias_cp ibias_ring ibias_comp bias
x2 vddf 0 fcp fring fcomp bias

* consumer diodes behind ammeters
vmcp ibias_cp dcp 0
vmring ibias_ring dring 0
vmcomp ibias_comp dcomp 0
xdcp dcp dcp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdring dring dring 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdcomp dcomp dcomp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmfast fring dfast 0
xdfast dfast dfast 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdfcp fcp fcp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdfcomp fcomp fcomp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.options method=trap
.tran 10n 22u

* currents at nominal supply
.meas tran i_cp avg i(vmcp) from=9u to=10u
.meas tran i_ring avg i(vmring) from=9u to=10u
.meas tran i_comp avg i(vmcomp) from=9u to=10u
.meas tran i_cp_ua param='i_cp * 1e6'
.meas tran i_ring_ua param='i_ring * 1e6'
.meas tran i_comp_ua param='i_comp * 1e6'

* currents at plus and minus 5 percent
.meas tran i_ring_hi avg i(vmring) from=15u to=16u
.meas tran i_ring_lo avg i(vmring) from=21u to=22u
.meas tran i_cp_hi avg i(vmcp) from=15u to=16u
.meas tran i_cp_lo avg i(vmcp) from=21u to=22u
.meas tran sens_ring param='(i_ring_hi - i_ring_lo) / i_ring / 0.1'
.meas tran sens_cp param='(i_cp_hi - i_cp_lo) / i_cp / 0.1'

* start-up from both ramps, time to half the current
.meas tran t_start when i(vmring)=5e-6 rise=1
.meas tran t_start_us param='t_start * 1e6'
.meas tran i_fast avg i(vmfast) from=9u to=10u
.meas tran i_fast_ua param='i_fast * 1e6'
.meas tran t_start_fast when i(vmfast)=5e-6 rise=1
.meas tran t_start_fast_ns param='t_start_fast * 1e9'

* settling of the fast copy 1 us after its ramp, read on the resistor because it carries the core current
.meas tran sr_fast_1us find v(x2.sr) at=1u
.meas tran sr_fast avg v(x2.sr) from=9u to=10u
.meas tran fast_error_1us_pct param='(sr_fast_1us - sr_fast) / sr_fast * 100'
.end
