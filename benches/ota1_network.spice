.include ../cells/bias.spice
.include ../cells/vtoi.spice
.include ../cells/capbank.spice
.include ../cells/ota1.spice
.include ../cells/ota2.spice
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/resonator.spice
.include ../cells/dac1.spice
.include ../cells/dac2.spice
.include ../cells/comparator.spice
.include ../cells/clkbuf.spice
.include ../cells/ladder.spice
.include ../cells/quantizer.spice

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* reference, from a high-impedance bench source
vreference referencesource 0 0.4
rreference referencesource vref 1k
creference vref 0 2p

* mode and trim pins
vfast fastsource 0 {vdd}
rfast fastsource fast 1k
vtrim0 trim0source 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 trim1source 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2source 0 {vdd*floor(trim/4)}
rtrim0 trim0source trim0 1k
rtrim1 trim1source trim1 1k
rtrim2 trim2source trim2 1k

* input at 0.9 V common mode through the source impedance
vinp inpsource 0 0.9 ac 0
vinn innsource 0 0.9 ac 0
rinp inpsource inp 20
rinn innsource inn 20

* references as in the top level
xbias ibias1 ibias2 ibias3 fast vdd 0 bias
xvtoi vref ibias3 iu1 iu2 iu3 vcm vdd 0 vtoi

* first integrator with its probes between the amplifier outputs and everything they drive
xint1 inp inn sum1p sum1n amp1p amp1n out1p out1n vcm ibias1 fast trim0 trim1 trim2 vdd 0 int1
vprobep amp1p out1p dc 0 ac 0
vproben amp1n out1n dc 0 ac 0
iprobep 0 out1p dc 0 ac 0
iproben 0 out1n dc 0 ac 0

* second integrator as the load, through meters of the current in R2
vmeter2p out1p in2p 0
vmeter2n out1n in2n 0
xint2 in2p in2n sum2p sum2n out2p out2n out2p out2n vcm ibias2 fast trim0 trim1 trim2 vdd 0 int2

* resonator as in the top level, through meters of its current into the first summing nodes
xresonator out2p out2n res1n res1p 0 resonator
vmeterresp res1p sum1p 0
vmeterresn res1n sum1n 0

* both DACs at a static code of four of seven units
vcodehigh codehigh 0 {vdd}
rd0 codehigh d0 1k
rd1 codehigh d1 1k
rd2 codehigh d2 1k
rd3 codehigh d3 1k
rd4 0 d4 1k
rd5 0 d5 1k
rd6 0 d6 1k
rdb0 0 db0 1k
rdb1 0 db1 1k
rdb2 0 db2 1k
rdb3 0 db3 1k
rdb4 codehigh db4 1k
rdb5 codehigh db5 1k
rdb6 codehigh db6 1k
xdac1 d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 sum1p sum1n iu1 vdd 0 dac1
xdac2 d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 sum2p sum2n iu2 vdd 0 dac2

* quantizer on the second integrator's outputs
* The clock is held low. Held high, the middle comparator sits metastable at the balanced operating point.
vclock clocksource 0 0
rclock clocksource clk 50
xquantizer out2p out2n clk iu3 vcm q0 q1 q2 q3 q4 q5 q6 qb0 qb1 qb2 qb3 qb4 qb5 qb6 p0 p1 p2 p3 p4 p5 p6 vdd 0 quantizer

* The inductors fix the operating point against the unbalanced DAC code and are open above 1 Hz.
* They close each integrator through sources that carry only the differential output, so the
* summing nodes' common mode stays at 0.9 V. Tied straight to the outputs, they let a state with
* the outputs near 0 V and the input pair off hold itself, which op found at ss, 1.62 V and 110 C
* with low res and cap.
vhold hold 0 0.9
e1p hold1p hold out1n out1p 0.5
e1n hold1n hold out1p out1n 0.5
e2p hold2p hold out2n out2p 0.5
e2n hold2n hold out2p out2n 0.5
l1p sum1p hold1p 1g
l1n sum1n hold1n 1g
l2p sum2p hold2p 1g
l2n sum2n hold2n 1g

* Newton needs a path to ground at the comparators' floating tail nodes, and 1 Tohm is invisible to every figure.
.option rshunt=1e12
* A smaller gmin lets Newton reach the operating point at every corner, with Rs as drawn and as faulted.
.option gmin=1e-15
.nodeset v(xbias.nb)=0.8 v(xbias.pb)={vdd-0.8} v(xbias.y)={vdd} v(xbias.x)=0
