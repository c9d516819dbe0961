.include bias.spice
.include vtoi.spice
.include int1.spice
.include int2.spice
.include resonator.spice
.include dac1.spice
.include dac2.spice
.include quantizer.spice

.subckt rosebay_droop inp inn vref clk fast trim0 trim1 trim2 d0 d1 d2 d3 d4 d5 d6 vdd vss

* references
xbias ibias1 ibias2 ibias3 fast vdd vss bias
xvtoi vref ibias3 iu1 iu2 iu3 vcm vdd vss vtoi

* loop filter
xint1 inp inn sum1p sum1n out1p out1n out1p out1n vcm ibias1 fast trim0 trim1 trim2 vdd vss int1
xint2 out1p out1n sum2p sum2n out2p out2n out2p out2n vcm ibias2 fast trim0 trim1 trim2 vdd vss int2

* resonator
* Each output of the second integrator feeds the first integrator's opposite summing node, which is
* negative feedback around the two and puts the NTF zeros at 0.58 of the band edge in both modes.
xresonator out2p out2n sum1n sum1p vss resonator

* feedback
xdac1 c0 c1 c2 c3 c4 c5 c6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 sum1p sum1n iu1 vdd vss dac1
xdac2 c0 c1 c2 c3 c4 c5 c6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 sum2p sum2n iu2 vdd vss dac2

* quantizer
xquantizer out2p out2n clk iu3 vcm c0 c1 c2 c3 c4 c5 c6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 d0 d1 d2 d3 d4 d5 d6 vdd vss quantizer

* estimated wire loads
* The code line pairs run from the quantizer to both DACs side by side, about 300 um each, and the
* output pins take their own lines from the comparators' pin buffers.
cc0 c0 vss 30f
cc1 c1 vss 30f
cc2 c2 vss 30f
cc3 c3 vss 30f
cc4 c4 vss 30f
cc5 c5 vss 30f
cc6 c6 vss 30f
ccb0 cb0 vss 30f
ccb1 cb1 vss 30f
ccb2 cb2 vss 30f
ccb3 cb3 vss 30f
ccb4 cb4 vss 30f
ccb5 cb5 vss 30f
ccb6 cb6 vss 30f
cd0 d0 vss 30f
cd1 d1 vss 30f
cd2 d2 vss 30f
cd3 d3 vss 30f
cd4 d4 vss 30f
cd5 d5 vss 30f
cd6 d6 vss 30f
cvcm vcm vss 40f
ciu1 iu1 vss 20f
ciu2 iu2 vss 20f
ciu3 iu3 vss 20f
cibias1 ibias1 vss 20f
cibias2 ibias2 vss 20f
.ends rosebay_droop
