Comparator thresholds for the behavioural model
.include ../cells/bias.spice
.include ../cells/vtoi.spice
.include ../cells/clkbuf.spice
.include ../cells/ladder.spice
.include ../cells/comparator.spice
.include ../cells/dac1.spice
.include ../cells/dac2.spice

.param period = 7.8125n
.param lsb = 0.142857
.param iu = 5.714u

* ramp of +/-0.75 LSB about each threshold in 8 steps of 0.1875 LSB, then a drop below every threshold
* The steps add 0.054 LSB rms of rounding to each threshold, which the loop shapes away with the
* offsets themselves. A 100 ps time step gave the same thresholds at tt as 50 ps, within 0.1 mV.
.param lead = 1
.param cycles = 8
.param ta = {lead*period}
.param tb = {(lead+cycles)*period}
.param tstop = {(lead+cycles+1.5)*period}

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vground vss 0 0

* reference, from a high-impedance bench source
vreference referencesource 0 0.4
rreference referencesource vref 1k
creference vref 0 2p

* references and ladder as in the top level, with the amplifiers' bias diodes on ibias1 and ibias2
xbias ibias1 ibias2 ibias3 vdd vdd 0 bias
xbias_load1 ibias1 ibias1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_load2 ibias2 ibias2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvtoi vref ibias3 iu1 iu2 iu3 vcm vdd 0 vtoi
* the DAC reference diodes of iu1 and iu2, as a resistor to their level
riu1 iu1 vdd_iu 10k
riu2 iu2 vdd_iu 10k
vdd_iu vdd_iu 0 0.9
xladder iu3 refp1 refp2 refp3 refn1 refn2 refn3 vcm vss ladder

* bench clock, 128 MHz, rising at half a period
vclock clocksource 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclock clocksource clk 50
xclock clk ck ckb vdd vss clkbuf
cwire_ck ck 0 40f
cwire_ckb ckb 0 40f

* ramp shape
vramp ramp 0 pwl(0 -0.75 {ta} -0.75 {tb} 0.75 {tb+0.5n} -1.5)

* OTA2's closed-loop output, a few hundred ohms, loaded by C2 in series with Rz to the summing node,
* and the DAC switches' outputs, at the summing node's 0.9 V
vsum sum 0 0.9

* comparator 0, threshold -3 LSB
bsrc0p src0p 0 v = 0.9 + 0.5*(-3*{lsb} + {lsb}*v(ramp))
bsrc0n src0n 0 v = 0.9 - 0.5*(-3*{lsb} + {lsb}*v(ramp))
rout0p src0p inp0 300
rout0n src0n inn0 300
rz0p inp0 z0p 4.5k
rz0n inn0 z0n 4.5k
c20p z0p sum 1.5625p
c20n z0n sum 1.5625p
xcomp0 inp0 inn0 refn3 refp3 ck ckb d0 db0 q0 vdd vss comparator
cwire0 d0 0 30f
cwireb0 db0 0 30f
cpin0 q0 0 40f
xswitch1_0 d0 db0 dp1_0 dn1_0 sum sum s1_0 vdd vss dac1_switch
xswitch2_0 d0 db0 dp2_0 dn2_0 sum sum s2_0 vdd vss dac2_switch
iunit1_0 s1_0 0 {iu}
iunit2_0 s2_0 0 {2.4*iu}

* comparator 1, threshold -2 LSB
bsrc1p src1p 0 v = 0.9 + 0.5*(-2*{lsb} + {lsb}*v(ramp))
bsrc1n src1n 0 v = 0.9 - 0.5*(-2*{lsb} + {lsb}*v(ramp))
rout1p src1p inp1 300
rout1n src1n inn1 300
rz1p inp1 z1p 4.5k
rz1n inn1 z1n 4.5k
c21p z1p sum 1.5625p
c21n z1n sum 1.5625p
xcomp1 inp1 inn1 refn2 refp2 ck ckb d1 db1 q1 vdd vss comparator
cwire1 d1 0 30f
cwireb1 db1 0 30f
cpin1 q1 0 40f
xswitch1_1 d1 db1 dp1_1 dn1_1 sum sum s1_1 vdd vss dac1_switch
xswitch2_1 d1 db1 dp2_1 dn2_1 sum sum s2_1 vdd vss dac2_switch
iunit1_1 s1_1 0 {iu}
iunit2_1 s2_1 0 {2.4*iu}

* comparator 2, threshold -1 LSB
bsrc2p src2p 0 v = 0.9 + 0.5*(-1*{lsb} + {lsb}*v(ramp))
bsrc2n src2n 0 v = 0.9 - 0.5*(-1*{lsb} + {lsb}*v(ramp))
rout2p src2p inp2 300
rout2n src2n inn2 300
rz2p inp2 z2p 4.5k
rz2n inn2 z2n 4.5k
c22p z2p sum 1.5625p
c22n z2n sum 1.5625p
xcomp2 inp2 inn2 refn1 refp1 ck ckb d2 db2 q2 vdd vss comparator
cwire2 d2 0 30f
cwireb2 db2 0 30f
cpin2 q2 0 40f
xswitch1_2 d2 db2 dp1_2 dn1_2 sum sum s1_2 vdd vss dac1_switch
xswitch2_2 d2 db2 dp2_2 dn2_2 sum sum s2_2 vdd vss dac2_switch
iunit1_2 s1_2 0 {iu}
iunit2_2 s2_2 0 {2.4*iu}

* comparator 3, threshold +0 LSB
bsrc3p src3p 0 v = 0.9 + 0.5*(0*{lsb} + {lsb}*v(ramp))
bsrc3n src3n 0 v = 0.9 - 0.5*(0*{lsb} + {lsb}*v(ramp))
rout3p src3p inp3 300
rout3n src3n inn3 300
rz3p inp3 z3p 4.5k
rz3n inn3 z3n 4.5k
c23p z3p sum 1.5625p
c23n z3n sum 1.5625p
xcomp3 inp3 inn3 vcm vcm ck ckb d3 db3 q3 vdd vss comparator
cwire3 d3 0 30f
cwireb3 db3 0 30f
cpin3 q3 0 40f
xswitch1_3 d3 db3 dp1_3 dn1_3 sum sum s1_3 vdd vss dac1_switch
xswitch2_3 d3 db3 dp2_3 dn2_3 sum sum s2_3 vdd vss dac2_switch
iunit1_3 s1_3 0 {iu}
iunit2_3 s2_3 0 {2.4*iu}

* comparator 4, threshold +1 LSB
bsrc4p src4p 0 v = 0.9 + 0.5*(1*{lsb} + {lsb}*v(ramp))
bsrc4n src4n 0 v = 0.9 - 0.5*(1*{lsb} + {lsb}*v(ramp))
rout4p src4p inp4 300
rout4n src4n inn4 300
rz4p inp4 z4p 4.5k
rz4n inn4 z4n 4.5k
c24p z4p sum 1.5625p
c24n z4n sum 1.5625p
xcomp4 inp4 inn4 refp1 refn1 ck ckb d4 db4 q4 vdd vss comparator
cwire4 d4 0 30f
cwireb4 db4 0 30f
cpin4 q4 0 40f
xswitch1_4 d4 db4 dp1_4 dn1_4 sum sum s1_4 vdd vss dac1_switch
xswitch2_4 d4 db4 dp2_4 dn2_4 sum sum s2_4 vdd vss dac2_switch
iunit1_4 s1_4 0 {iu}
iunit2_4 s2_4 0 {2.4*iu}

* comparator 5, threshold +2 LSB
bsrc5p src5p 0 v = 0.9 + 0.5*(2*{lsb} + {lsb}*v(ramp))
bsrc5n src5n 0 v = 0.9 - 0.5*(2*{lsb} + {lsb}*v(ramp))
rout5p src5p inp5 300
rout5n src5n inn5 300
rz5p inp5 z5p 4.5k
rz5n inn5 z5n 4.5k
c25p z5p sum 1.5625p
c25n z5n sum 1.5625p
xcomp5 inp5 inn5 refp2 refn2 ck ckb d5 db5 q5 vdd vss comparator
cwire5 d5 0 30f
cwireb5 db5 0 30f
cpin5 q5 0 40f
xswitch1_5 d5 db5 dp1_5 dn1_5 sum sum s1_5 vdd vss dac1_switch
xswitch2_5 d5 db5 dp2_5 dn2_5 sum sum s2_5 vdd vss dac2_switch
iunit1_5 s1_5 0 {iu}
iunit2_5 s2_5 0 {2.4*iu}

* comparator 6, threshold +3 LSB
bsrc6p src6p 0 v = 0.9 + 0.5*(3*{lsb} + {lsb}*v(ramp))
bsrc6n src6n 0 v = 0.9 - 0.5*(3*{lsb} + {lsb}*v(ramp))
rout6p src6p inp6 300
rout6n src6n inn6 300
rz6p inp6 z6p 4.5k
rz6n inn6 z6n 4.5k
c26p z6p sum 1.5625p
c26n z6n sum 1.5625p
xcomp6 inp6 inn6 refp3 refn3 ck ckb d6 db6 q6 vdd vss comparator
cwire6 d6 0 30f
cwireb6 db6 0 30f
cpin6 q6 0 40f
xswitch1_6 d6 db6 dp1_6 dn1_6 sum sum s1_6 vdd vss dac1_switch
xswitch2_6 d6 db6 dp2_6 dn2_6 sum sum s2_6 vdd vss dac2_switch
iunit1_6 s1_6 0 {iu}
iunit2_6 s2_6 0 {2.4*iu}

.csparam period = {period}
.csparam lsb = {lsb}
.csparam ta = {ta}
.csparam tb = {tb}
.csparam tstop = {tstop}
.csparam half = {vdd/2}

.control
set num_threads=1
tran 100p $&tstop

* Each threshold is the input at the sampling edge before the first high code, less half a ramp step.
let step = 1.5*lsb/8
foreach k 0 1 2 3 4 5 6
  let td = -1
  meas tran td when v(d$k)=$&half rise=1 from=$&ta
  if td < 0
    echo "no trip found on comparator $k"
  else
    let edge = floor((td - period/2)/period)*period + period/2
    let before = edge - 100p
    * a failed measure keeps its old value, so each starts from zero and must land near 0.9 V
    let vp = 0
    let vn = 0
    meas tran vp find v(inp$k) at=$&before
    meas tran vn find v(inn$k) at=$&before
    if vp > 0.3 and vn > 0.3
      let threshold = vp - vn - step/2
      echo "threshold{$k}_v = $&threshold"
    else
      echo "no input level read on comparator $k"
    end
  end
end
.endc

.end
