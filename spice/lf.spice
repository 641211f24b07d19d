* Loop filter
.subckt lf vctrl vss

* add the zero, 11 kohm
xr1 vctrl mid vss rppd w=2u l=84.6u    ; 42.3 squares at 260 ohm, w = 2 um keeps the edge error small

* integrate, 60 pF
xc1 mid vss cap_cmim w=200u l=200u

* smooth the ripple, 2.5 pF
xc2 vctrl vss cap_cmim w=40.8u l=40.8u
.ends lf
