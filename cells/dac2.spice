.subckt dac2_switch d db dp dn outp outn s vdd vss

* The code line pair d and db comes from the retiming latch, where one line falls on the clock and the
* other rises after it. The falling line raises its gate (dp when db falls, dn when d falls), and the
* other gate falls only once the rising line and the risen gate are both high, so one switch always
* carries the unit current and both code directions pass through mirror-image stages.
xdpp dp db vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; rise sets the switching time
xdpg dp dn dp_foot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; no fall until dn is high
xdpn dp_foot db vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; series pull-down
xdnp dn d vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; rise sets the switching time
xdng dn dp dn_foot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; no fall until dp is high
xdnn dn_foot d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; series pull-down

xswp outp dp s vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; short switch, low charge
xswn outn dn s vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; short switch, low charge

.ends dac2_switch

.subckt dac2 d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 outp outn iref vdd vss

* reference diode
* The units sink 2.4 times iu. The capacitor bank's switch capacitance between C2 and Rz makes the
* direct step see 1.35 times Rz in fast mode, so the units are 0.8 of the 3 iu that the coefficient
* table asks for. That sets a2 tz near 1.2 in fast mode and a2 near 1.0.
* The diode is a whole unit at 2.4 iu, which gives the unit gates 2.4 times the conductance of a
* one-iu diode and brings their time constant from about 100 ns to about 45 ns at tt.
xref_cas iref ncas rc vss sky130_fd_pr__nfet_01v8 w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78  ; the unit's cascode
xref_s0 rc iref vss vss sky130_fd_pr__nfet_01v8 w=9.12 l=8.3 ad=2.645 as=2.645 pd=18.82 ps=18.82  ; the unit's sink, 2.4 iu from iu2

* return source bias
* The return sources are drawn at half their first length, a quarter of the gate area, and the diode
* runs at 2 iu. Together they bring pb's time constant from about 320 ns to about 40 ns at tt.
xpb_diode pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=4 ad=3.77 as=3.77 pd=26.58 ps=26.58  ; four half-units at 2 iu, the return sources' length
* No cascode here: pb must not wait for ncas, which pb itself supplies.
xpb_s0 pb iref vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=8.3 ad=2.204 as=2.204 pd=16.18 ps=16.18  ; 2 iu, copy of the unit stack

* cascode bias
xnc_src ncas pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.25 l=4 ad=0.9425 as=0.9425 pd=7.08 ps=7.08  ; one half-unit, half of iu into the bias diode
xnc_diode ncas ncas nt vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; half-width cascode replica
xnc_drop nt ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; triode drop sets the stack drain near 0.5 v

* return sources, 8.4 iu each side
xret_p outp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=54.6 l=4 ad=15.83 as=15.83 pd=109.8 ps=109.8  ; 16.8 half-units, a quarter of the first gate area on pb
xret_n outn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=54.6 l=4 ad=15.83 as=15.83 pd=109.8 ps=109.8  ; 16.8 half-units, a quarter of the first gate area on pb

* unit 0
xu0_switch d0 db0 dp0 dn0 outp outn s0 vdd vss dac2_switch
xu0_cas s0 ncas m0 vss sky130_fd_pr__nfet_01v8 w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78  ; cascode holds the stack drain, same density as the sink
xu0_s0 m0 iref vss vss sky130_fd_pr__nfet_01v8 w=9.12 l=8.3 ad=2.645 as=2.645 pd=18.82 ps=18.82  ; unit sink, 2.4 times the reference diode

* unit 1
xu1_switch d1 db1 dp1 dn1 outp outn s1 vdd vss dac2_switch
xu1_cas s1 ncas m1 vss sky130_fd_pr__nfet_01v8 w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78  ; cascode holds the stack drain, same density as the sink
xu1_s0 m1 iref vss vss sky130_fd_pr__nfet_01v8 w=9.12 l=8.3 ad=2.645 as=2.645 pd=18.82 ps=18.82  ; unit sink, 2.4 times the reference diode

* unit 2
xu2_switch d2 db2 dp2 dn2 outp outn s2 vdd vss dac2_switch
xu2_cas s2 ncas m2 vss sky130_fd_pr__nfet_01v8 w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78  ; cascode holds the stack drain, same density as the sink
xu2_s0 m2 iref vss vss sky130_fd_pr__nfet_01v8 w=9.12 l=8.3 ad=2.645 as=2.645 pd=18.82 ps=18.82  ; unit sink, 2.4 times the reference diode

* unit 3
xu3_switch d3 db3 dp3 dn3 outp outn s3 vdd vss dac2_switch
xu3_cas s3 ncas m3 vss sky130_fd_pr__nfet_01v8 w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78  ; cascode holds the stack drain, same density as the sink
xu3_s0 m3 iref vss vss sky130_fd_pr__nfet_01v8 w=9.12 l=8.3 ad=2.645 as=2.645 pd=18.82 ps=18.82  ; unit sink, 2.4 times the reference diode

* unit 4
xu4_switch d4 db4 dp4 dn4 outp outn s4 vdd vss dac2_switch
xu4_cas s4 ncas m4 vss sky130_fd_pr__nfet_01v8 w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78  ; cascode holds the stack drain, same density as the sink
xu4_s0 m4 iref vss vss sky130_fd_pr__nfet_01v8 w=9.12 l=8.3 ad=2.645 as=2.645 pd=18.82 ps=18.82  ; unit sink, 2.4 times the reference diode

* unit 5
xu5_switch d5 db5 dp5 dn5 outp outn s5 vdd vss dac2_switch
xu5_cas s5 ncas m5 vss sky130_fd_pr__nfet_01v8 w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78  ; cascode holds the stack drain, same density as the sink
xu5_s0 m5 iref vss vss sky130_fd_pr__nfet_01v8 w=9.12 l=8.3 ad=2.645 as=2.645 pd=18.82 ps=18.82  ; unit sink, 2.4 times the reference diode

* unit 6
xu6_switch d6 db6 dp6 dn6 outp outn s6 vdd vss dac2_switch
xu6_cas s6 ncas m6 vss sky130_fd_pr__nfet_01v8 w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78  ; cascode holds the stack drain, same density as the sink
xu6_s0 m6 iref vss vss sky130_fd_pr__nfet_01v8 w=9.12 l=8.3 ad=2.645 as=2.645 pd=18.82 ps=18.82  ; unit sink, 2.4 times the reference diode

* estimated wire load
c_outp outp vss 20f
c_outn outn vss 20f
c_iref iref vss 15f
c_ncas ncas vss 15f
c_pb pb vss 10f

.ends dac2
