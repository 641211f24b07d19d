Bias supply response at frequency

* supply with a unit AC term, and a quiet supply for the copies
vsup vdd 0 dc {vdd} ac 1
vddl vddl 0 {vdd}

x1 vdd 0 ibias_cp ibias_ring ibias_comp bias

* pump input mirror
xcpdiode ibias_cp ibias_cp 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
xcpgates vddl ibias_cp 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=39
xcpcap ibias_cp 0 cap_cmim w=18u l=18u

* comparator input diode
xcompdiode ibias_comp ibias_comp 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ring input mirror, with one output copied on the quiet supply
xmb0 ibias_ring ibias_ring 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=2
xcib ibias_ring 0 cap_cmim w=10u l=10u
vmcopy vddl dcopy 0
xmb1 dcopy ibias_ring 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=2

* relative change of the copied current over the relative change of vdd
.control
op
let current = i(vmcopy)
let supply = v(vdd)
ac dec 20 1k 1g
let sens = mag(i(vmcopy)) * op1.supply / op1.current
meas ac sens_1k find sens at=1k
meas ac sens_100k find sens at=100k
meas ac sens_1m find sens at=1meg
meas ac sens_10m find sens at=10meg
meas ac sens_100m find sens at=100meg
.endc
.end
