.subckt ota1 inp inn outp outn senp senn vcm ibias fast vdd vss

* bias
xmbn ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode at 2.5 ua/um, the density of every nmos mirror
xmbp1 pb ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 ua for the pmos bias diode
xmbp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos diode, 5 ua/um
xmbt1 vbt pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 ua into the cascode bias diode
xmbt2 vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode sets vbt one vgs above the gmt source

* input stage
* A tail in triode carries the summing-node common mode, which follows the outputs through c1, into
* the first stage against the cmfb. At 5 ua/um the tail left saturation at ss, 1.62 v and 110 c with
* low res, and the cm loop lost 11 degrees there, so the nmos mirrors run at 2.5 ua/um.
xm1a v1a inp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.4 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ weak inversion for gm and headroom, area for offset
xm1b v1b inn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.4 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ weak inversion for gm and headroom, area for offset
xmt1 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 300 ua tail, saturated even with the bias of low res at ss and 110 c
xm3a v1a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=23 l=0.5 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ fixed two thirds of the 150 ua load, 15 % over to centre the cmfb pair
xm3b v1b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=23 l=0.5 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ fixed two thirds of the 150 ua load, 15 % over to centre the cmfb pair
xm4a v1a cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cmfb third of the load, two units of the sense diode to keep the cm crossover below the ss poles
xm4b v1b cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cmfb third of the load, two units of the sense diode to keep the cm crossover below the ss poles

* second stage
xm5a m6a v1a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 100 ua, sets the v1 level
xm6a m6a m6a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short mirror keeps its pole high
xm7a v2a m6a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode
xm8a v2a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 150 ua for the mirror and gmt
xm5b m6b v1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 100 ua, sets the v1 level
xm6b m6b m6b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short mirror keeps its pole high
xm7b v2b m6b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode
xm8b v2b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 150 ua for the mirror and gmt

* transconductor gmt
xmta v2a vbt xa vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ common gate, 50 ua
xmsa xa ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 50 ua sink
xmtb v2b vbt xb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ common gate, 50 ua
xmsb xb ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 50 ua sink

* output stage
xm9a outp v2a vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm3, 350 ua
xm10a outp v1a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=35 l=0.35 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ feedforward gmf, 3.5x the second stage
xm9b outn v2b vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm3, 350 ua
xm10b outn v1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=35 l=0.35 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ feedforward gmf, 3.5x the second stage

* compensation
xrs1a outp rma vss sky130_fd_pr__res_high_po w=1.41 l=0.51 $ rs in fast mode with the switch, the shortest body drawn
xrs2a rma ra vss sky130_fd_pr__res_high_po w=1.41 l=1 $ added in slow mode, where gm falls about 2.2x
xmrna rma fastp ra vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shorts the slow part of rs, 100 ohm
xmrpa rma fastn ra vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ shorts the slow part of rs
xcm1a ra v1a sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ cm1 sets the gain-bandwidth with gm1
xmcna ra fastn cba vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ adds cm1 in slow mode
xmcpa ra fastp cba vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ adds cm1 in slow mode
xcm1sa cba v1a sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ slow-mode part of cm1 for the higher feedback factor
xcm2a outp xa sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ cm2 sets the inner loop with gmt
xmdna xa fastn cda vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ adds cm2 in slow mode, the source node sits near 0.25 v
xcm2sa outp cda sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ slow-mode part of cm2
xrs1b outn rmb vss sky130_fd_pr__res_high_po w=1.41 l=0.51 $ rs in fast mode with the switch, the shortest body drawn
xrs2b rmb rb vss sky130_fd_pr__res_high_po w=1.41 l=1 $ added in slow mode, where gm falls about 2.2x
xmrnb rmb fastp rb vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shorts the slow part of rs, 100 ohm
xmrpb rmb fastn rb vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ shorts the slow part of rs
xcm1b rb v1b sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ cm1 sets the gain-bandwidth with gm1
xmcnb rb fastn cbb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ adds cm1 in slow mode
xmcpb rb fastp cbb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ adds cm1 in slow mode
xcm1sb cbb v1b sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ slow-mode part of cm1 for the higher feedback factor
xcm2b outn xb sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ cm2 sets the inner loop with gmt
xmdnb xb fastn cdb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ adds cm2 in slow mode, the source node sits near 0.25 v
xcm2sb outn cdb sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ slow-mode part of cm2

* mode inverters
xmfn1 fastn fast vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter
xmfp1 fastn fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
xmfn2 fastp fastn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter
xmfp2 fastp fastn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter

* common-mode feedback
xrcp senp cm vss sky130_fd_pr__res_high_po w=1.41 l=85 $ 20 kohm sense
xrcn senn cm vss sky130_fd_pr__res_high_po w=1.41 l=85 $ 20 kohm sense
xccp senp cm sky130_fd_pr__cap_mim_m3_1 w=16 l=8 $ 256 ff bypass keeps the sense pole out of the cm loop
xccn senn cm sky130_fd_pr__cap_mim_m3_1 w=16 l=8 $ 256 ff bypass keeps the sense pole out of the cm loop
xmc1 cmfb cm ctail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cmfb pair
xmc2 dc2 vcm ctail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cmfb pair
xmct ctail ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 50 ua tail
xmd1 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sense diode
xmd2 dc2 dc2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balancing diode

* common-mode pull-down
* With the summing nodes tied to the outputs at DC, a state with the input pair off, v1 at vdd and the
* outputs near 0 V holds itself, since the fixed load still lifts v1 once the cmfb has shut its own
* part off. A copy of the balancing branch outweighs its sink only when more than 70 % of the cmfb
* tail flows there, with the output common mode some 40 mV or more below vcm, and then st rises and
* pulls both first-stage outputs down.
xsu_copy st dc2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the balancing diode
xsu_sink st ibias vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 17.5 ua, 70 % of the largest copy current
xsu_pa v1a st vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ outruns the fixed load
xsu_pb v1b st vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ outruns the fixed load

.ends ota1
