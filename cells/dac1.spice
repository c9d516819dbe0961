.subckt dac1_switch d db dp dn outp outn s vdd vss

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

xswp outp dp s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; short switch, low charge
xswn outn dn s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; short switch, low charge

.ends dac1_switch

.subckt dac1 d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 outp outn iref vdd vss

* reference diode
xref_cas iref ncas rc vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; cascode, same density as the units
xref_s0 rc iref r0 vss sky130_fd_pr__nfet_01v8 w=24 l=17.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; replica of the unit stack
xref_s1 r0 iref r1 vss sky130_fd_pr__nfet_01v8 w=24 l=17.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; replica of the unit stack
xref_s2 r1 iref vss vss sky130_fd_pr__nfet_01v8 w=24 l=17.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; replica of the unit stack

* return source bias
xpb_diode pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8 ad=1.885 as=1.885 pd=13.58 ps=13.58  ; one half-unit of the return sources
* No cascode here: pb must not wait for ncas, which pb itself supplies.
xpb_s0 pb iref p0 vss sky130_fd_pr__nfet_01v8 w=12 l=17.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; half-width copy of the unit stack
xpb_s1 p0 iref p1 vss sky130_fd_pr__nfet_01v8 w=12 l=17.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; half-width copy of the unit stack
xpb_s2 p1 iref vss vss sky130_fd_pr__nfet_01v8 w=12 l=17.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; half-width copy of the unit stack

* cascode bias
xnc_src ncas pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8 ad=1.885 as=1.885 pd=13.58 ps=13.58  ; half of iu into the bias diode
xnc_diode ncas ncas nt vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; half-width cascode replica
xnc_drop nt ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; triode drop sets the stack drain near 0.5 v

* return sources, 3.5 iu each side
xret_p outp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45.5 l=8 ad=13.195 as=13.195 pd=91.58 ps=91.58  ; seven half-units, same overdrive as the sinks
xret_n outn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45.5 l=8 ad=13.195 as=13.195 pd=91.58 ps=91.58  ; seven half-units, same overdrive as the sinks

* unit 0
xu0_switch d0 db0 dp0 dn0 outp outn s0 vdd vss dac1_switch
xu0_cas s0 ncas m0 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; cascode holds the stack drain
xu0_s0 m0 iref u0n0 vss sky130_fd_pr__nfet_01v8 w=24 l=17.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; unit sink, 3 x 420 um2 in series for 0.06% sigma
xu0_s1 u0n0 iref u0n1 vss sky130_fd_pr__nfet_01v8 w=24 l=17.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; unit sink, 3 x 420 um2 in series for 0.06% sigma
xu0_s2 u0n1 iref vss vss sky130_fd_pr__nfet_01v8 w=24 l=17.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; unit sink, 3 x 420 um2 in series for 0.06% sigma

* unit 1
xu1_switch d1 db1 dp1 dn1 outp outn s1 vdd vss dac1_switch
xu1_cas s1 ncas m1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; cascode holds the stack drain
xu1_s0 m1 iref u1n0 vss sky130_fd_pr__nfet_01v8 w=24 l=17.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; unit sink, 3 x 420 um2 in series for 0.06% sigma
xu1_s1 u1n0 iref u1n1 vss sky130_fd_pr__nfet_01v8 w=24 l=17.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; unit sink, 3 x 420 um2 in series for 0.06% sigma
xu1_s2 u1n1 iref vss vss sky130_fd_pr__nfet_01v8 w=24 l=17.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; unit sink, 3 x 420 um2 in series for 0.06% sigma

* unit 2
xu2_switch d2 db2 dp2 dn2 outp outn s2 vdd vss dac1_switch
xu2_cas s2 ncas m2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; cascode holds the stack drain
xu2_s0 m2 iref u2n0 vss sky130_fd_pr__nfet_01v8 w=24 l=17.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; unit sink, 3 x 420 um2 in series for 0.06% sigma
xu2_s1 u2n0 iref u2n1 vss sky130_fd_pr__nfet_01v8 w=24 l=17.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; unit sink, 3 x 420 um2 in series for 0.06% sigma
xu2_s2 u2n1 iref vss vss sky130_fd_pr__nfet_01v8 w=24 l=17.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; unit sink, 3 x 420 um2 in series for 0.06% sigma

* unit 3
xu3_switch d3 db3 dp3 dn3 outp outn s3 vdd vss dac1_switch
xu3_cas s3 ncas m3 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; cascode holds the stack drain
xu3_s0 m3 iref u3n0 vss sky130_fd_pr__nfet_01v8 w=24 l=17.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; unit sink, 3 x 420 um2 in series for 0.06% sigma
xu3_s1 u3n0 iref u3n1 vss sky130_fd_pr__nfet_01v8 w=24 l=17.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; unit sink, 3 x 420 um2 in series for 0.06% sigma
xu3_s2 u3n1 iref vss vss sky130_fd_pr__nfet_01v8 w=24 l=17.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; unit sink, 3 x 420 um2 in series for 0.06% sigma

* unit 4
xu4_switch d4 db4 dp4 dn4 outp outn s4 vdd vss dac1_switch
xu4_cas s4 ncas m4 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; cascode holds the stack drain
xu4_s0 m4 iref u4n0 vss sky130_fd_pr__nfet_01v8 w=24 l=17.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; unit sink, 3 x 420 um2 in series for 0.06% sigma
xu4_s1 u4n0 iref u4n1 vss sky130_fd_pr__nfet_01v8 w=24 l=17.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; unit sink, 3 x 420 um2 in series for 0.06% sigma
xu4_s2 u4n1 iref vss vss sky130_fd_pr__nfet_01v8 w=24 l=17.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; unit sink, 3 x 420 um2 in series for 0.06% sigma

* unit 5
xu5_switch d5 db5 dp5 dn5 outp outn s5 vdd vss dac1_switch
xu5_cas s5 ncas m5 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; cascode holds the stack drain
xu5_s0 m5 iref u5n0 vss sky130_fd_pr__nfet_01v8 w=24 l=17.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; unit sink, 3 x 420 um2 in series for 0.06% sigma
xu5_s1 u5n0 iref u5n1 vss sky130_fd_pr__nfet_01v8 w=24 l=17.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; unit sink, 3 x 420 um2 in series for 0.06% sigma
xu5_s2 u5n1 iref vss vss sky130_fd_pr__nfet_01v8 w=24 l=17.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; unit sink, 3 x 420 um2 in series for 0.06% sigma

* unit 6
xu6_switch d6 db6 dp6 dn6 outp outn s6 vdd vss dac1_switch
xu6_cas s6 ncas m6 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; cascode holds the stack drain
xu6_s0 m6 iref u6n0 vss sky130_fd_pr__nfet_01v8 w=24 l=17.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; unit sink, 3 x 420 um2 in series for 0.06% sigma
xu6_s1 u6n0 iref u6n1 vss sky130_fd_pr__nfet_01v8 w=24 l=17.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; unit sink, 3 x 420 um2 in series for 0.06% sigma
xu6_s2 u6n1 iref vss vss sky130_fd_pr__nfet_01v8 w=24 l=17.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; unit sink, 3 x 420 um2 in series for 0.06% sigma

* estimated wire load
c_outp outp vss 20f
c_outn outn vss 20f
c_iref iref vss 15f
c_ncas ncas vss 15f
c_pb pb vss 10f

.ends dac1
