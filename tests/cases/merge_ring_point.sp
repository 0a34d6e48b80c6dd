* extracted vco alone, band 15 near the window top, tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {{netlist}}
.temp 25
.option reltol=3e-3

vsupply vdd 0 1.2
vnring nring_source 0 0.47
rnring nring_source nring 1k
vvctrl vctrl_source 0 0.85
rvctrl vctrl_source vctrl 1k
rb0 vdd b0 1k
rb1 vdd b1 1k
rb2 vdd b2 1k
rb3 vdd b3 1k
ren vdd en 100

xvco vdd 0 vctrl b0 b1 b2 b3 nring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vco
cph0 ph0 0 20f
cph1 ph1 0 20f
cph2 ph2 0 20f
cph3 ph3 0 20f
cph4 ph4 0 20f
cph5 ph5 0 20f
cph6 ph6 0 20f
cph7 ph7 0 20f
cph8 ph8 0 20f
cph9 ph9 0 20f
cph10 ph10 0 20f
cph11 ph11 0 20f
cph12 ph12 0 20f
cph13 ph13 0 20f
cph14 ph14 0 20f
cph15 ph15 0 20f

* started from a differential state, so the enable path plays no part
.ic v(xvco.q0)=0 v(xvco.qb0)=1.2 v(xvco.q1)=0 v(xvco.qb1)=1.2 v(xvco.q2)=0 v(xvco.qb2)=1.2 v(xvco.q3)=0 v(xvco.qb3)=1.2 v(xvco.q4)=0 v(xvco.qb4)=1.2 v(xvco.q5)=0 v(xvco.qb5)=1.2 v(xvco.q6)=0 v(xvco.qb6)=1.2 v(xvco.q7)=0 v(xvco.qb7)=1.2

.control
set num_threads=1
option method=trap
tran 10p 12n 0 15p
wrdata {{output}} v(ph0) i(vsupply)
.endc
.end
