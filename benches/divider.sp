* Feedback divider at 600 and 900 MHz

.param period_900 = 1.1111n
.param period_600 = 1.6667n
.param switch_time = 150n

* Ramp the supplies from zero, with no reset and no initial condition
vdd vdd 0 pwl(0 0 10n {vdd})
vdd_900 vdd_900 0 pwl(0 0 10n {vdd})
vdd_600 vdd_600 0 pwl(0 0 10n {vdd})

* Ring supplies, 10 mV below vdd as behind the header
vddr_900 vddr_900 0 pwl(0 0 10n {vdd - 0.01})
vddr_600 vddr_600 0 pwl(0 0 10n {vdd - 0.01})

* Hold one ring supply grounded, as in power-down, then release it between two input edges
vdd_rst vdd_rst 0 pwl(0 0 10n {vdd})
vddr_rst vddr_rst 0 pwl(0 0 60.3n 0 61.3n {vdd - 0.01})

* Shape each clock like a ring node
* A kit buffer drives a resistive divider centred near vddr/2, and 50 fF gives edges of 100 to 200 ps.
* The swing comes out at about 0.3 to 0.75 V, narrower than the 0.2 V to vddr - 0.2 V of a ring node.
vclk_900 src_900 0 pulse(0 {vdd} 0 20p 20p {period_900/2-20p} {period_900})
xdrv_900 drv_900 src_900 vdd 0 sg13g2_buf_1
rs_900 drv_900 in_900 2k
rup_900 vdd in_900 6.5k
rdn_900 in_900 0 5.5k
cin_900 in_900 0 50f

vclk_600 src_600 0 pulse(0 {vdd} 0 20p 20p {period_600/2-20p} {period_600})
xdrv_600 drv_600 src_600 vdd 0 sg13g2_buf_1
rs_600 drv_600 in_600 2k
rup_600 vdd in_600 6.5k
rdn_600 in_600 0 5.5k
cin_600 in_600 0 50f

* Raise p3 at an arbitrary time, N = 16 to 24
vp3 p3_src 0 pwl(0 0 {switch_time} 0 {switch_time+50p} {vdd})
xdrv_p3 p3 p3_src vdd 0 sg13g2_buf_1

* Dividers under test, each on its own supply
xdiv_900 vdd_900 0 vddr_900 in_900 0 0 0 p3 fb_900 divider
vsense in_600 in_div_600 0
xdiv_600 vdd_600 0 vddr_600 in_div_600 0 0 0 p3 fb_600 divider

* One dummy buffer on the same node, loaded as in the analog top
vsense_dummy in_600 in_dummy_600 0
xdummy_600 vdd_600 0 vddr_600 in_dummy_600 dummy_600 divider_buffer
cw_dummy_600 dummy_600 0 9f

* Released from reset at N = 24, on the 600 MHz clock
vsense_rst in_600 in_rst 0
xdiv_rst vdd_rst 0 vddr_rst in_rst 0 0 0 vdd_rst fb_rst divider

* Load fb like the PFD, a kit flop clock and 15 fF of wire
xload_900 q_900 qn_900 fb_900 qn_900 vdd vdd 0 sg13g2_dfrbp_1
cw_900 fb_900 0 15f
xload_600 q_600 qn_600 fb_600 qn_600 vdd vdd 0 sg13g2_dfrbp_1
cw_600 fb_600 0 15f
xload_rst q_rst qn_rst fb_rst qn_rst vdd vdd 0 sg13g2_dfrbp_1
cw_rst fb_rst 0 15f

.options method=trap
.tran 22p 320n

.control
set num_threads=1
echo running the divider transient
run
let vh = v(vdd)[length(v(vdd))-1]/2
let period_900 = 1.1111e-9
let period_600 = 1.6667e-9

foreach freq 900 600
  unlet e1 e2 e3 e4 edge_in s1 s2 s3 s4
  let period = period_$freq
  echo measuring at $freq MHz

* Check N = 16 over three cycles after power-up
  meas tran e1 when v(fb_$freq)=$&vh rise=1 td=40n
  meas tran e2 when v(fb_$freq)=$&vh rise=2 td=40n
  meas tran e3 when v(fb_$freq)=$&vh rise=3 td=40n
  meas tran e4 when v(fb_$freq)=$&vh rise=4 td=40n
  let r1 = (e2-e1)/period
  let r2 = (e3-e2)/period
  let r3 = (e4-e3)/period
  let worst = r1
  if abs(r2-16) > abs(worst-16)
    let worst = r2
  end
  if abs(r3-16) > abs(worst-16)
    let worst = r3
  end
  let ratio16_$freq = worst

* Time fb from the input edge that launched it
  let from = e4-period
  meas tran edge_in when v(in_$freq)=$&vh rise=1 td=$&from
  let delay_$freq = (e4-edge_in)*1e12

* Average the supply current over two output cycles
  meas tran idd_$freq avg i(vdd_$freq) from=$&e2 to=$&e4
  let current_$freq = -idd_$freq*1e6

* Check N = 24 from the second cycle after the change
  meas tran s1 when v(fb_$freq)=$&vh rise=1 td=150n
  meas tran s2 when v(fb_$freq)=$&vh rise=2 td=150n
  meas tran s3 when v(fb_$freq)=$&vh rise=3 td=150n
  meas tran s4 when v(fb_$freq)=$&vh rise=4 td=150n
  let first_$freq = (s2-s1)/period
  let r1 = (s3-s2)/period
  let r2 = (s4-s3)/period
  let worst = r1
  if abs(r2-24) > abs(worst-24)
    let worst = r2
  end
  let ratio24_$freq = worst
end

* Count input edges from the reset release to the first fb edge, then check N = 24
echo measuring after the reset release
meas tran r1 when v(fb_rst)=$&vh rise=1 td=1n
meas tran r2 when v(fb_rst)=$&vh rise=2 td=1n
meas tran r3 when v(fb_rst)=$&vh rise=3 td=1n
let released = 61.3e-9
let edges_to_first = floor(r1/period_600)-ceil(released/period_600)+1
let ratio_after_reset = (r2-r1)/period_600
let ratio_after_reset_2 = (r3-r2)/period_600

* Integrate the input charge over one rising edge at 600 MHz
meas tran rise_in when v(in_600)=$&vh rise=1 td=100n
let before = rise_in-period_600/4
let after = rise_in+period_600/4
meas tran charge integ i(vsense) from=$&before to=$&after
meas tran low_in find v(in_600) at=$&before
meas tran high_in find v(in_600) at=$&after
let cin_buffer_ff = charge/(high_in-low_in)*1e15
meas tran charge_dummy integ i(vsense_dummy) from=$&before to=$&after
let cin_dummy_ff = charge_dummy/(high_in-low_in)*1e15
let load_mismatch_pct = 100*(cin_dummy_ff/cin_buffer_ff-1)
let vin_low = low_in
let vin_high = high_in

* Report
let n_ratio_16 = ratio16_900
let n_ratio_24 = ratio24_900
let n_ratio_16_600 = ratio16_600
let n_ratio_24_600 = ratio24_600
let n_first_after_change = first_900
let n_first_after_change_600 = first_600
let fb_delay_ps = delay_900
let fb_delay_ps_600 = delay_600
let idd_ua = current_900
let idd_ua_600 = current_600
print n_ratio_16 n_ratio_24 n_ratio_16_600 n_ratio_24_600
print n_first_after_change n_first_after_change_600
print fb_delay_ps fb_delay_ps_600 idd_ua idd_ua_600
print cin_buffer_ff cin_dummy_ff load_mismatch_pct vin_low vin_high
print edges_to_first ratio_after_reset ratio_after_reset_2
rusage
.endc
.end
