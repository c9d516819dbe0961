.subckt dac2 d0 d1 d2 d3 d4 d5 d6 outp outn iref vdd vss

* reference diode
* The units sink three times iu, so that R2 and Rz can be a third of their first values and the
* summing-node pole sits three times higher for the same coefficients.
xref_cas iref ncas rc vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; cascode, same density as the units
xref_s0 rc iref vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=8.3 ad=1.102 as=1.102 pd=8.18 ps=8.18  ; replica of the unit stack

* return source bias
xpb_diode pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=8 ad=3.77 as=3.77 pd=26.58 ps=26.58  ; half-units of the return sources
* No cascode here: pb must not wait for ncas, which pb itself supplies.
xpb_s0 pb iref vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=8.3 ad=1.102 as=1.102 pd=8.18 ps=8.18  ; copy of the unit stack

* cascode bias
xnc_src ncas pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8 ad=1.885 as=1.885 pd=13.58 ps=13.58  ; half of iu into the bias diode
xnc_diode ncas ncas nt vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; half-width cascode replica
xnc_drop nt ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; triode drop sets the stack drain near 0.5 v

* return sources, 10.5 iu each side
xret_p outp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=136.5 l=8 ad=39.58 as=39.58 pd=273.6 ps=273.6  ; 21 half-units, same overdrive as the sinks
xret_n outn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=136.5 l=8 ad=39.58 as=39.58 pd=273.6 ps=273.6  ; 21 half-units, same overdrive as the sinks

* Each switch gate falls only after the other gate has risen, so one switch always carries the unit
* current. The rising gate sets the switching time.

* unit 0
xu0_bn db0 d0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; first stage, sharp edge into dpp
xu0_bp db0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; balances rise and fall
xu0_dpp dp0 db0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; rise sets the switching time
xu0_dpg dp0 dn0 dp0_foot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; no fall until dn is high
xu0_dpn dp0_foot db0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; series pull-down
xu0_dnp dn0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; rise sets the switching time
xu0_dng dn0 dp0 dn0_foot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; no fall until dp is high
xu0_dnn dn0_foot d0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; series pull-down
xu0_swp outp dp0 s0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; short switch, low charge
xu0_swn outn dn0 s0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; short switch, low charge
xu0_cas s0 ncas m0 vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; cascode holds the stack drain, same density as the sink
xu0_s0 m0 iref vss vss sky130_fd_pr__nfet_01v8 w=11.4 l=8.3 ad=3.306 as=3.306 pd=23.38 ps=23.38  ; unit sink, three times the reference diode

* unit 1
xu1_bn db1 d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; first stage, sharp edge into dpp
xu1_bp db1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; balances rise and fall
xu1_dpp dp1 db1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; rise sets the switching time
xu1_dpg dp1 dn1 dp1_foot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; no fall until dn is high
xu1_dpn dp1_foot db1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; series pull-down
xu1_dnp dn1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; rise sets the switching time
xu1_dng dn1 dp1 dn1_foot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; no fall until dp is high
xu1_dnn dn1_foot d1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; series pull-down
xu1_swp outp dp1 s1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; short switch, low charge
xu1_swn outn dn1 s1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; short switch, low charge
xu1_cas s1 ncas m1 vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; cascode holds the stack drain, same density as the sink
xu1_s0 m1 iref vss vss sky130_fd_pr__nfet_01v8 w=11.4 l=8.3 ad=3.306 as=3.306 pd=23.38 ps=23.38  ; unit sink, three times the reference diode

* unit 2
xu2_bn db2 d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; first stage, sharp edge into dpp
xu2_bp db2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; balances rise and fall
xu2_dpp dp2 db2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; rise sets the switching time
xu2_dpg dp2 dn2 dp2_foot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; no fall until dn is high
xu2_dpn dp2_foot db2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; series pull-down
xu2_dnp dn2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; rise sets the switching time
xu2_dng dn2 dp2 dn2_foot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; no fall until dp is high
xu2_dnn dn2_foot d2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; series pull-down
xu2_swp outp dp2 s2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; short switch, low charge
xu2_swn outn dn2 s2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; short switch, low charge
xu2_cas s2 ncas m2 vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; cascode holds the stack drain, same density as the sink
xu2_s0 m2 iref vss vss sky130_fd_pr__nfet_01v8 w=11.4 l=8.3 ad=3.306 as=3.306 pd=23.38 ps=23.38  ; unit sink, three times the reference diode

* unit 3
xu3_bn db3 d3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; first stage, sharp edge into dpp
xu3_bp db3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; balances rise and fall
xu3_dpp dp3 db3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; rise sets the switching time
xu3_dpg dp3 dn3 dp3_foot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; no fall until dn is high
xu3_dpn dp3_foot db3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; series pull-down
xu3_dnp dn3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; rise sets the switching time
xu3_dng dn3 dp3 dn3_foot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; no fall until dp is high
xu3_dnn dn3_foot d3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; series pull-down
xu3_swp outp dp3 s3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; short switch, low charge
xu3_swn outn dn3 s3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; short switch, low charge
xu3_cas s3 ncas m3 vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; cascode holds the stack drain, same density as the sink
xu3_s0 m3 iref vss vss sky130_fd_pr__nfet_01v8 w=11.4 l=8.3 ad=3.306 as=3.306 pd=23.38 ps=23.38  ; unit sink, three times the reference diode

* unit 4
xu4_bn db4 d4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; first stage, sharp edge into dpp
xu4_bp db4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; balances rise and fall
xu4_dpp dp4 db4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; rise sets the switching time
xu4_dpg dp4 dn4 dp4_foot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; no fall until dn is high
xu4_dpn dp4_foot db4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; series pull-down
xu4_dnp dn4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; rise sets the switching time
xu4_dng dn4 dp4 dn4_foot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; no fall until dp is high
xu4_dnn dn4_foot d4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; series pull-down
xu4_swp outp dp4 s4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; short switch, low charge
xu4_swn outn dn4 s4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; short switch, low charge
xu4_cas s4 ncas m4 vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; cascode holds the stack drain, same density as the sink
xu4_s0 m4 iref vss vss sky130_fd_pr__nfet_01v8 w=11.4 l=8.3 ad=3.306 as=3.306 pd=23.38 ps=23.38  ; unit sink, three times the reference diode

* unit 5
xu5_bn db5 d5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; first stage, sharp edge into dpp
xu5_bp db5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; balances rise and fall
xu5_dpp dp5 db5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; rise sets the switching time
xu5_dpg dp5 dn5 dp5_foot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; no fall until dn is high
xu5_dpn dp5_foot db5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; series pull-down
xu5_dnp dn5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; rise sets the switching time
xu5_dng dn5 dp5 dn5_foot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; no fall until dp is high
xu5_dnn dn5_foot d5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; series pull-down
xu5_swp outp dp5 s5 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; short switch, low charge
xu5_swn outn dn5 s5 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; short switch, low charge
xu5_cas s5 ncas m5 vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; cascode holds the stack drain, same density as the sink
xu5_s0 m5 iref vss vss sky130_fd_pr__nfet_01v8 w=11.4 l=8.3 ad=3.306 as=3.306 pd=23.38 ps=23.38  ; unit sink, three times the reference diode

* unit 6
xu6_bn db6 d6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; first stage, sharp edge into dpp
xu6_bp db6 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; balances rise and fall
xu6_dpp dp6 db6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; rise sets the switching time
xu6_dpg dp6 dn6 dp6_foot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; no fall until dn is high
xu6_dpn dp6_foot db6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; series pull-down
xu6_dnp dn6 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; rise sets the switching time
xu6_dng dn6 dp6 dn6_foot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; no fall until dp is high
xu6_dnn dn6_foot d6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; series pull-down
xu6_swp outp dp6 s6 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; short switch, low charge
xu6_swn outn dn6 s6 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; short switch, low charge
xu6_cas s6 ncas m6 vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; cascode holds the stack drain, same density as the sink
xu6_s0 m6 iref vss vss sky130_fd_pr__nfet_01v8 w=11.4 l=8.3 ad=3.306 as=3.306 pd=23.38 ps=23.38  ; unit sink, three times the reference diode

* estimated wire load
c_outp outp vss 20f
c_outn outn vss 20f
c_iref iref vss 15f
c_ncas ncas vss 15f
c_pb pb vss 10f

.ends dac2
