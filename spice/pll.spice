.subckt pll vdd vss ref pd hold en rst_b b0 b1 b2 b3
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ div2 fb vctrl vmid up dn

xbias vdd vss pd nring ncp pcp vmid bias
xpfd vdd vss ref fb up up_b dn dn_b pfd
xpump vdd vss up up_b dn dn_b ncp pcp vmid hold vctrl charge_pump
xfilter vctrl vss loop_filter
xvco vdd vss vctrl b0 b1 b2 b3 nring en
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vco
xdivider vdd vss ph0 rst_b div2 fb divider

* estimated wire loads
cvctrl vctrl vss 22f  $ about 200 um joining pump, filter and ring, two via stacks
cfb fb vss 12f  $ about 100 um from the divider to the pfd, two via stacks
cup up vss 7f  $ about 50 um from the pfd to the pump, two via stacks
cup_b up_b vss 7f  $ same run as up
cdn dn vss 7f  $ same run as up
cdn_b dn_b vss 7f  $ same run as up
cvmid vmid vss 22f  $ about 200 um from the bias to the pump, two via stacks
cncp ncp vss 22f  $ same run as vmid
cpcp pcp vss 22f  $ same run as vmid
cnring nring vss 12f  $ about 100 um from the bias to the ring's dac, two via stacks
.ends
