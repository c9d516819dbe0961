.subckt bias ibias1 ibias2 ibias3 fast vdd vss

* beta multiplier core, 5 uA a branch
xcore_n1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; long diode, low clm
xcore_n2 pb nb ns vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; four times core_n1 sets the constant gm
xcore_rs ns vss vss sky130_fd_pr__res_high_po w=1.41 l=116.2  ; sets 5 uA with k = 4
xcore_p3 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; one 5 uA finger
xcore_p4 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; one 5 uA finger, diode

* start-up
* A copy of the core current lifts y through a weak pull-down, which x then turns off, so the
* path draws only leakage once the core runs.
xstart_pull pb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; pulls pb down while x is high
xstart_sense y pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; one 5 uA finger
xstart_hold y x yh vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; weak, about 1 uA against the 5 uA sense
xstart_hold2 yh x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; weak, about 1 uA against the 5 uA sense
xstart_invn x y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak, keeps x high until y is well up
xstart_invp x y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; strong, lifts x early in the ramp
xstart_cy y vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8  ; holds y low against leakage during the ramp
xstart_cx x vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5  ; x follows the supply before the inverter works

* mode
xmode_n fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic inverter
xmode_p fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; logic inverter

* ibias1, 20 uA fast and 10 uA slow
* OTA1 delivers the same currents in both modes. With a quarter of its bias in slow mode its output
* stage stood at 88 uA a side against peaks of 55 uA at tt, so it keeps half of its fast bias.
xout1_a f1a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; two 5 uA fingers, always on
xout1_sa ibias1 vss f1a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; always on, matches the drop of the mode switch
xout1_b f1b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; two 5 uA fingers for fast mode
xout1_sb ibias1 fastb f1b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; mode switch, the same as out1_sa

* ibias2, 20 uA in both modes
* OTA2 delivers the same currents in both modes. With a quarter of its bias in slow mode its output
* stage stood at 88 uA a side against peaks of 236 uA at tt, so it keeps the fast bias.
xout2_a f2a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; four 5 uA fingers
xout2_sa ibias2 vss f2a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; always on, matches the other outputs

* ibias3, 10 uA in both modes
xout3_a f3a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; two 5 uA fingers
xout3_sa ibias3 vss f3a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; always on, matches the other outputs

* estimated wire load
c_pb pb vss 10f
c_nb nb vss 10f

.ends bias
