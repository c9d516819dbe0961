.subckt ladder ip refp1 refp2 refp3 refn1 refn2 refn3 vcm vss

* feed strap
xfeed ip refp3 vss sky130_fd_pr__res_high_po w=1.41 l=1.0 $ short strap, only moves the ip compliance by 3 mV

* threshold string, 12.5 kohm a step
xstep_p3 refp3 refp2 vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ 71.4 mv at iu
xstep_p2 refp2 refp1 vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ 71.4 mv at iu
xstep_p1 refp1 vcm vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ 71.4 mv at iu
xstep_n1 vcm refn1 vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ 71.4 mv at iu
xstep_n2 refn1 refn2 vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ 71.4 mv at iu
xstep_n3 refn2 refn3 vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ 71.4 mv at iu

* Twelve 10 kohm units to vss put the string centre at 0.9 V by itself (157.5 kohm at Iu = vref/70 kohm),
* so the tie to vcm carries almost no current at any corner.
xbot1 refn3 bot1 vss sky130_fd_pr__res_high_po w=1.41 l=42.21 $ rin unit
xbot2 bot1 bot2 vss sky130_fd_pr__res_high_po w=1.41 l=42.21 $ rin unit
xbot3 bot2 bot3 vss sky130_fd_pr__res_high_po w=1.41 l=42.21 $ rin unit
xbot4 bot3 bot4 vss sky130_fd_pr__res_high_po w=1.41 l=42.21 $ rin unit
xbot5 bot4 bot5 vss sky130_fd_pr__res_high_po w=1.41 l=42.21 $ rin unit
xbot6 bot5 bot6 vss sky130_fd_pr__res_high_po w=1.41 l=42.21 $ rin unit
xbot7 bot6 bot7 vss sky130_fd_pr__res_high_po w=1.41 l=42.21 $ rin unit
xbot8 bot7 bot8 vss sky130_fd_pr__res_high_po w=1.41 l=42.21 $ rin unit
xbot9 bot8 bot9 vss sky130_fd_pr__res_high_po w=1.41 l=42.21 $ rin unit
xbot10 bot9 bot10 vss sky130_fd_pr__res_high_po w=1.41 l=42.21 $ rin unit
xbot11 bot10 bot11 vss sky130_fd_pr__res_high_po w=1.41 l=42.21 $ rin unit
xbot12 bot11 vss vss sky130_fd_pr__res_high_po w=1.41 l=42.21 $ rin unit

* Hold the taps against comparator kickback. Each clocked tail pulls about 15 fC of channel charge
* from its gates at the rising edge, which moved an undecoupled tap by 300 mV.
xdec_p3 refp3 vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ about 2 pf, a few mv of kick
xdec_p2 refp2 vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ about 2 pf, a few mv of kick
xdec_p1 refp1 vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ about 2 pf, a few mv of kick
xdec_n1 refn1 vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ about 2 pf, a few mv of kick
xdec_n2 refn2 vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ about 2 pf, a few mv of kick
xdec_n3 refn3 vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ about 2 pf, a few mv of kick

.ends ladder
