.subckt wiring vdd vss nring vmid ncp
cnring nring vss 12f  $ estimated wire load
cnring_tap nring vss 3f
cvmid vmid vss 22f
cvmid vmid vss 22f
cncp ncp vss twelve
.ends
