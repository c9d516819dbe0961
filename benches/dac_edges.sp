DAC1 and DAC2 switching edges and transition charge, driven by the quantizer's own code lines
.include ../cells/bias.spice
.include ../cells/vtoi.spice
.include ../cells/clkbuf.spice
.include ../cells/ladder.spice
.include ../cells/comparator.spice
.include ../cells/quantizer.spice
.include ../cells/dac1.spice
.include ../cells/dac2.spice

.param period = 7.8125n
.param lsb = 0.142857

* A sine at the quantizer input, 1/7.31 of the clock, so that over the record every unit toggles
* both ways many times, alone near the peaks and with one to three neighbours on the slopes, at every
* phase of the tone against the clock. It overdrives the outer thresholds (3 LSB) by 1.5 LSB, since the
* seven comparators' kickback on the 300 ohm source pulls the input back by up to 0.1 V (0.7 LSB) while
* they decide, and at 3.7 LSB the outer two units never toggled. The first cycles let the clock path and the DAC
* bias settle from the operating point and are not measured (the measure skips them).
.param cycles = 50
.param tone = {1/(7.31*period)}
.param amplitude = {4.5*lsb}
.param tstop = {(cycles+0.5)*period}

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* reference, from a high-impedance bench source
vreference referencesource 0 0.4
rreference referencesource vref 1k
creference vref 0 2p

* references as in the top level: the bias and the V-to-I converter, with the amplifiers' bias diodes
* on ibias1 and ibias2, and Iu1 and Iu2 into the DACs' own reference diodes
xbias ibias1 ibias2 ibias3 vdd vdd 0 bias
xbias_load1 ibias1 ibias1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_load2 ibias2 ibias2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvtoi vref ibias3 iu1 iu2 iu3 vcm vdd 0 vtoi
ciu1 iu1 0 20f
ciu2 iu2 0 20f
ciu3 iu3 0 20f

* bench clock, 128 MHz, 100 ps edges through 50 ohm, rising at half a period
vclock clocksource 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclock clocksource clk 50

* quantizer input: OTA2's closed-loop output, a few hundred ohms, loaded by C2 in series with Rz to
* its summing node, which the amplifier holds at 0.9 V
vhold hold 0 0.9
bsinep sinep 0 v = 0.9 + 0.5*{amplitude}*sin(2*pi*{tone}*time)
bsinen sinen 0 v = 0.9 - 0.5*{amplitude}*sin(2*pi*{tone}*time)
routp sinep out2p 300
routn sinen out2n 300
rzp out2p zp 4.5k
rzn out2n zn 4.5k
c2p zp hold 1.5625p
c2n zn hold 1.5625p

xquantizer out2p out2n clk iu3 vcm c0 c1 c2 c3 c4 c5 c6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 d0 d1 d2 d3 d4 d5 d6 vdd 0 quantizer

* code line pairs as in the top level, about 300 um each, and the output pins' wire and the next
* stage's flip-flop inputs (10 fF, as the conversion benches load them)
cc0 c0 0 30f
cc1 c1 0 30f
cc2 c2 0 30f
cc3 c3 0 30f
cc4 c4 0 30f
cc5 c5 0 30f
cc6 c6 0 30f
ccb0 cb0 0 30f
ccb1 cb1 0 30f
ccb2 cb2 0 30f
ccb3 cb3 0 30f
ccb4 cb4 0 30f
ccb5 cb5 0 30f
ccb6 cb6 0 30f
cd0 d0 0 40f
cd1 d1 0 40f
cd2 d2 0 40f
cd3 d3 0 40f
cd4 d4 0 40f
cd5 d5 0 40f
cd6 d6 0 40f
cvcm vcm 0 40f

xdac1 c0 c1 c2 c3 c4 c5 c6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 sum1p sum1n iu1 vdd 0 dac1
xdac2 c0 c1 c2 c3 c4 c5 c6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 sum2p sum2n iu2 vdd 0 dac2

* The summing nodes, as the integrators present them.
* The switch currents depend on a summing node only through the switch drain, so each node gets the
* impedance of its integrator in closed loop rather than the amplifiers themselves, which would cost
* ten times the run time. An amplifier of unity-gain frequency wu that holds its summing node through
* a feedback impedance Zf gives the node the admittance (1 + wu/s)/Zf besides its own loads.
* First integrator, Zf = 1/(s C1): C1 (0.78 pF at the nominal trim) to AC ground in parallel with
* 1/(wu C1), 390 ohm for OTA1's 526 MHz at tt, beside Rin (10 kohm) to the input's 0.9 V and the
* amplifier's input and wire (about 50 fF).
* Second integrator, Zf = Rz + 1/(s C2): the branch Rz + C2 (4.5 kohm, 1.5625 pF) in parallel with
* 1/(wu C2) in series with Rz/wu, 138 ohm and 0.97 uH for OTA2's 738 MHz at tt, beside R2 (4 kohm)
* to the first integrator's output at 0.9 V, the capacitor bank's switches and the input (about 0.1 pF).
* Both stand for the amplifiers within their bandwidth, which is where a transition's charge settles.
* Checked once at tt on the first-cut cells (88 cycles, 50 ps steps) against the real int1 and int2,
* ota1 as a schematic, with inputs that cancel the DACs' mean currents and a 50 kohm hold on each
* summing node: DAC1's skew read 43.9 ps against 43.1 here, its charges 0.0069 and -0.0118 against
* 0.0067 and -0.0113, and its rms 0.0005 against 0.0009; DAC2's 33.3 ps against 36.9, 0.0101 and
* -0.0134 against 0.0066 and -0.0104, and 0.0014 against 0.0011. That run took 8.5 CPU-minutes.
rin1p sum1p hold 10k
rin1n sum1n hold 10k
c1p sum1p hold 0.78p
c1n sum1n hold 0.78p
rcl1p sum1p hold 390
rcl1n sum1n hold 390
cin1p sum1p 0 50f
cin1n sum1n 0 50f

r2p sum2p hold 4k
r2n sum2n hold 4k
rzfp sum2p zfp 4.5k
rzfn sum2n zfn 4.5k
c2fp zfp hold 1.5625p
c2fn zfn hold 1.5625p
rcl2p sum2p lcl2p 138
rcl2n sum2n lcl2n 138
lcl2p lcl2p hold 0.97u
lcl2n lcl2n hold 0.97u
cin2p sum2p 0 0.1p
cin2n sum2n 0 0.1p

* The set-reset latches start decided, so that the code lines and switch gates leave the operating
* point at full swing rather than balanced at mid-rail, where both switches of every unit sit half on
* and the unit stacks leave saturation, which kicks the reference diodes' gates for microseconds.
* A .nodeset does not survive ngspice's gmin stepping here, so the operating point holds the latches
* (.ic) and the transient releases them.
.ic v(xquantizer.xcomp0.set)={vdd} v(xquantizer.xcomp0.setb)=0
.ic v(xquantizer.xcomp1.set)={vdd} v(xquantizer.xcomp1.setb)=0
.ic v(xquantizer.xcomp2.set)={vdd} v(xquantizer.xcomp2.setb)=0
.ic v(xquantizer.xcomp3.set)=0 v(xquantizer.xcomp3.setb)={vdd}
.ic v(xquantizer.xcomp4.set)=0 v(xquantizer.xcomp4.setb)={vdd}
.ic v(xquantizer.xcomp5.set)=0 v(xquantizer.xcomp5.setb)={vdd}
.ic v(xquantizer.xcomp6.set)=0 v(xquantizer.xcomp6.setb)={vdd}
.nodeset v(xbias.nb)=0.8 v(xbias.pb)={vdd-0.8} v(xbias.y)={vdd} v(xbias.x)=0
* Newton needs a path to ground at the comparators' floating tail nodes, and 1 Tohm is invisible.
.option rshunt=1e12 trtol=1

* the switch drain currents of every unit (the kit's BSIM channel current, positive from drain to
* source), the clock pin and the code lines
.save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
.save @m.xdac1.xu0_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac1.xu0_switch.xswn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdac1.xu1_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac1.xu1_switch.xswn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdac1.xu2_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac1.xu2_switch.xswn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdac1.xu3_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac1.xu3_switch.xswn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdac1.xu4_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac1.xu4_switch.xswn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdac1.xu5_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac1.xu5_switch.xswn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdac1.xu6_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac1.xu6_switch.xswn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdac2.xu0_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac2.xu0_switch.xswn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdac2.xu1_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac2.xu1_switch.xswn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdac2.xu2_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac2.xu2_switch.xswn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdac2.xu3_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac2.xu3_switch.xswn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdac2.xu4_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac2.xu4_switch.xswn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdac2.xu5_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac2.xu5_switch.xswn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdac2.xu6_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac2.xu6_switch.xswn.msky130_fd_pr__nfet_01v8[id]

.csparam tstop = {tstop}

.control
set num_threads=1
* The solver's own scatter of each crossing moved the charge against the ideal step at the crossing:
* at ss_hot with the default truncation-error tolerance DAC1's instants spread by 8 ps and its charges
* by 0.0021 of a unit charge, against 1.3 ps and 0.0008 with trtol=1 (and 2 ps and 0.0009 with reltol
* 1e-4 at 1.6 times the cost). With trtol=1 the solver resolves the edges finely, so a 400 ps ceiling
* is enough between them, and a run of 50 cycles takes about 2 CPU-minutes at tt with other runs
* beside it.
tran 400p $&tstop
set wr_singlescale
set wr_vecnames
* The measure (rosebay_droop/dac_edges.py, the bench's post script) reads this record.
wrdata dac_edges_record.txt v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) @m.xdac1.xu0_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac1.xu0_switch.xswn.msky130_fd_pr__nfet_01v8[id] @m.xdac1.xu1_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac1.xu1_switch.xswn.msky130_fd_pr__nfet_01v8[id] @m.xdac1.xu2_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac1.xu2_switch.xswn.msky130_fd_pr__nfet_01v8[id] @m.xdac1.xu3_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac1.xu3_switch.xswn.msky130_fd_pr__nfet_01v8[id] @m.xdac1.xu4_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac1.xu4_switch.xswn.msky130_fd_pr__nfet_01v8[id] @m.xdac1.xu5_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac1.xu5_switch.xswn.msky130_fd_pr__nfet_01v8[id] @m.xdac1.xu6_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac1.xu6_switch.xswn.msky130_fd_pr__nfet_01v8[id] @m.xdac2.xu0_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac2.xu0_switch.xswn.msky130_fd_pr__nfet_01v8[id] @m.xdac2.xu1_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac2.xu1_switch.xswn.msky130_fd_pr__nfet_01v8[id] @m.xdac2.xu2_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac2.xu2_switch.xswn.msky130_fd_pr__nfet_01v8[id] @m.xdac2.xu3_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac2.xu3_switch.xswn.msky130_fd_pr__nfet_01v8[id] @m.xdac2.xu4_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac2.xu4_switch.xswn.msky130_fd_pr__nfet_01v8[id] @m.xdac2.xu5_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac2.xu5_switch.xswn.msky130_fd_pr__nfet_01v8[id] @m.xdac2.xu6_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdac2.xu6_switch.xswn.msky130_fd_pr__nfet_01v8[id]
.endc
.end
