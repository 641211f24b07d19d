* Charge pump testbench

* supplies
vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* trim code of the held pumps
.param code0 = 1 code1 = 0
vcode0 icp0 0 {code0 * vdd}
vcode1 icp1 0 {code1 * vdd}

* three pumps on a held vctrl, one each with up alone, dn alone and neither
vhold vctrl 0 0.55
.subckt held vdd vctrl up upb dn dnb icp0 icp1
ibias vdd ibias 10u
vmeter vctrl out 0
xcp vdd 0 up upb dn dnb out vbuf 0 icp0 icp1 ibias cp
cw_vbuf vbuf 0 10f
.ends held
xup vdd vctrl high low low high icp0 icp1 held
xdn vdd vctrl low high high low icp0 icp1 held
xoff vdd vctrl low high low high icp0 icp1 held

* detector, pump and filter with vforce asserted, from each end of the window
vref refin 0 pulse(0 {vdd} 5n 50p 50p 19.95n 40n)
vfb fbin 0 pulse(0 {vdd} 6n 50p 50p 19.95n 40n)
xbref ref refin vdd 0 sg13g2_buf_1
xbfb fb fbin vdd 0 sg13g2_buf_1
ibias1 vdd ibias1 10u
xpfd1 vdd 0 ref fb low high up1 upb1 dn1 dnb1 pfd
xcp1 vdd 0 up1 upb1 dn1 dnb1 vlow1 vbuf1 high high low ibias1 cp
xlf1 vlow1 0 lf
ibias2 vdd ibias2 10u
xpfd2 vdd 0 ref fb low high up2 upb2 dn2 dnb2 pfd
xcp2 vdd 0 up2 upb2 dn2 dnb2 vhigh2 vbuf2 high high low ibias2 cp
xlf2 vhigh2 0 lf
.ic v(vlow1)=0.3 v(xlf1.mid)=0.3 v(vhigh2)=0.8 v(xlf2.mid)=0.8

.options method=trap

.control
* sweep every trim code on the held pumps
set worst = 0
foreach code 00 01 10 11
  if $code = 00
    alterparam code0 = 0
    alterparam code1 = 0
  end
  if $code = 01
    alterparam code0 = 1
    alterparam code1 = 0
  end
  if $code = 10
    alterparam code0 = 0
    alterparam code1 = 1
  end
  if $code = 11
    alterparam code0 = 1
    alterparam code1 = 1
  end
  reset
  dc vhold 0.3 0.8 0.25
  let i_up = -i(v.xup.vmeter) * 1e6
  let i_dn = i(v.xdn.vmeter) * 1e6
  let mismatch = 200 * (i_up - i_dn) / (i_up + i_dn)
  let largest = vecmax(abs(mismatch))
  echo code $code: vctrl 0.3 0.55 0.8, up $&i_up uA, dn $&i_dn uA, mismatch $&mismatch %
  if largest > $worst
    set worst = $&largest
  end

  * keep the nominal code's figures
  if $code = 01
    let i_up_030 = i_up[0]
    let i_up_055 = i_up[1]
    let i_up_080 = i_up[2]
    let i_dn_030 = i_dn[0]
    let i_dn_055 = i_dn[1]
    let i_dn_080 = i_dn[2]
    let mismatch_030 = mismatch[0]
    let mismatch_055 = mismatch[1]
    let mismatch_080 = mismatch[2]
    print i_up_030 i_up_055 i_up_080 i_dn_030 i_dn_055 i_dn_080
    print mismatch_030 mismatch_055 mismatch_080
    let leak = abs(i(v.xoff.vmeter)) * 1e9
    let leak_na = vecmax(leak)
    let offset = abs(v(xoff.vbuf) - v(vctrl)) * 1e3
    let vbuf_offset_mv = vecmax(offset)
    print leak_na vbuf_offset_mv
  end
end
let mismatch_worst = $worst
print mismatch_worst

* force the filter from 0.3 V and from 0.8 V
alterparam code0 = 1
alterparam code1 = 0
reset
tran 5n 5u
let force_v = v(vlow1)[length(v(vlow1)) - 1]
let force_spread_mv = (v(vhigh2)[length(v(vhigh2)) - 1] - force_v) * 1e3
let near_low = force_v - 5e-3
let near_high = force_v + 5e-3
meas tran settle_rise when v(vlow1)=$&near_low cross=last
meas tran settle_fall when v(vhigh2)=$&near_high cross=last
let settle_us = settle_rise * 1e6
if settle_fall > settle_rise
  let settle_us = settle_fall * 1e6
end
print force_v force_spread_mv settle_us
.endc
.end
