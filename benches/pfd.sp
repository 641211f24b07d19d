* PFD testbench

* supplies from zero and pump bias
vdd vdd 0 pwl(0 0 2n {vdd})
ibias vdd ibias 10u
vlow low 0 0
vhigh high 0 {vdd}

* pd falls at 8 ns and vforce at 15 ns, both through kit buffers
vpd pdin 0 pwl(0 0 2n {vdd} 8n {vdd} 8.05n 0)
vforce forcein 0 pwl(0 0 2n {vdd} 15n {vdd} 15.05n 0)
xbpd pd pdin vdd 0 sg13g2_buf_1
xbforce vforce forcein vdd 0 sg13g2_buf_1

* clocks through kit buffers, fb delayed by skew
* Both inputs are high when vforce falls, the case in which an unheld detector would fire.
.param skew = 0
vref refin 0 pulse(0 {vdd} 5n 50p 50p 19.95n 40n)
vfb fbin 0 pulse(0 {vdd} {5n + skew} 50p 50p 19.95n 40n)
xbref ref refin vdd 0 sg13g2_buf_1
xbfb fb fbin vdd 0 sg13g2_buf_1

* detector loaded by its pump and filter
* The filter alone is preset, to the voltage that the pump's force switch holds.
xpfd vdd 0 ref fb pd vforce up upb dn dnb pfd
xcp vdd 0 up upb dn dnb vctrl vbuf vforce low high ibias cp
xlf vctrl 0 lf
.ic v(vctrl)=0.55 v(xlf.mid)=0.55 v(vbuf)=0.55

.options method=trap
.tran 20p 48n

.control
let skews = vector(5)
let skews[0] = 0
let skews[1] = 20e-12
let skews[2] = -20e-12
let skews[3] = 1e-9
let skews[4] = -1e-9
let index = 0
while index < 5
  * run one skew
  let value = skews[index]
  alterparam skew = $&value
  reset
  run
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  if index = 0
    * check idle from power-up until the first edges
    meas tran up_hold_max max v(up) from=3n to=44n
    meas tran dn_hold_max max v(dn) from=3n to=44n
    let idle_up_v = up_hold_max
    let idle_dn_v = dn_hold_max
    print idle_up_v idle_dn_v
  end
  meas tran up_rise when v(up)=$&half rise=1 from=40n
  meas tran up_fall when v(up)=$&half fall=1 from=40n
  meas tran dn_rise when v(dn)=$&half rise=1 from=40n
  meas tran dn_fall when v(dn)=$&half fall=1 from=40n
  meas tran upb_fall when v(upb)=$&half fall=1 from=40n
  meas tran dnb_fall when v(dnb)=$&half fall=1 from=40n
  let width_up = (up_fall - up_rise) * 1e12
  let width_dn = (dn_fall - dn_rise) * 1e12
  let align_up = (upb_fall - up_rise) * 1e12
  let align_dn = (dnb_fall - dn_rise) * 1e12
  if index = 0
    let reset_ps = width_up
    if width_dn < width_up
      let reset_ps = width_dn
    end
    let offset_ps = width_up - width_dn
    print reset_ps offset_ps
    let align_up_ps = align_up
    let align_dn_ps = align_dn
    print align_up_ps align_dn_ps
    let up_ps_0 = width_up
    let dn_ps_0 = width_dn
    print up_ps_0 dn_ps_0
  end
  if index = 1
    let net = width_up - width_dn
    set net_p20 = $&net
    let up_ps_p20 = width_up
    let dn_ps_p20 = width_dn
    print up_ps_p20 dn_ps_p20
  end
  if index = 2
    let net = width_up - width_dn
    set net_m20 = $&net
    let up_ps_m20 = width_up
    let dn_ps_m20 = width_dn
    print up_ps_m20 dn_ps_m20
  end
  if index = 3
    let up_ps_p1n = width_up
    let dn_ps_p1n = width_dn
    print up_ps_p1n dn_ps_p1n
  end
  if index = 4
    let up_ps_m1n = width_up
    let dn_ps_m1n = width_dn
    print up_ps_m1n dn_ps_m1n
  end
  let index = index + 1
end

* slope through zero, 1 with no dead zone
let gain_20 = ($net_p20 - $net_m20) / 40
print gain_20
.endc
.end
