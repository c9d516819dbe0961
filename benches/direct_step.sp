OTA2 lag on the direct step of one DAC2 unit and output current on steps of four, fast and slow mode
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

.param period=7.8125n fast_level={vdd}

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* reference, from a high-impedance bench source
vreference referencesource 0 0.4
rreference referencesource vref 1k
creference vref 0 2p

* mode and trim pins
vfast fastsource 0 {fast_level}
rfast fastsource fast 1k
vtrim0 trim0source 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 trim1source 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2source 0 {vdd*floor(trim/4)}
rtrim0 trim0source trim0 1k
rtrim1 trim1source trim1 1k
rtrim2 trim2source trim2 1k

* input at 0.9 V common mode through the source impedance
vinp inpsource 0 0.9
vinn innsource 0 0.9
rinp inpsource inp 20
rinn innsource inn 20

* references as in the top level
xbias ibias1 ibias2 ibias3 fast vdd 0 bias
xvtoi vref ibias3 iu1 iu2 iu3 vcm vdd 0 vtoi

* first integrator drives R2, with DAC1 at a static code of four
vcodehigh codehigh 0 {vdd}
rs0 codehigh s0 1k
rs1 codehigh s1 1k
rs2 codehigh s2 1k
rs3 codehigh s3 1k
rs4 0 s4 1k
rs5 0 s5 1k
rs6 0 s6 1k
rsb0 0 sb0 1k
rsb1 0 sb1 1k
rsb2 0 sb2 1k
rsb3 0 sb3 1k
rsb4 codehigh sb4 1k
rsb5 codehigh sb5 1k
rsb6 codehigh sb6 1k
xint1 inp inn sum1p sum1n out1p out1n out1p out1n vcm ibias1 fast trim0 trim1 trim2 vdd 0 int1
xdac1 s0 s1 s2 s3 s4 s5 s6 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sum1p sum1n iu1 vdd 0 dac1

* second integrator under test
xint2 out1p out1n sum2p sum2n out2p out2n out2p out2n vcm ibias2 fast trim0 trim1 trim2 vdd 0 int2

* resonator load on the second integrator, into the first summing nodes as in the top level
xresonator out2p out2n sum1n sum1p 0 resonator

* quantizer on the second integrator, with its code lines loaded as in the modulator
* The clock runs two cycles and then stays low, so that the comparators reset at the falling edge
* that starts the step, and no later sampling kick lands on the ramp that the measure fits.
vclock clocksource 0 pwl(0 0 {period/2} 0 {period/2+100p} {vdd} {period} {vdd} {period+100p} 0
+ {1.5*period} 0 {1.5*period+100p} {vdd} {2*period} {vdd} {2*period+100p} 0)
rclock clocksource clk 50
xquantizer out2p out2n clk iu3 vcm q0 q1 q2 q3 q4 q5 q6 qb0 qb1 qb2 qb3 qb4 qb5 qb6 p0 p1 p2 p3 p4 p5 p6 vdd 0 quantizer
cq0 q0 0 30f
cq1 q1 0 30f
cq2 q2 0 30f
cq3 q3 0 30f
cq4 q4 0 30f
cq5 q5 0 30f
cq6 q6 0 30f
cqb0 qb0 0 30f
cqb1 qb1 0 30f
cqb2 qb2 0 30f
cqb3 qb3 0 30f
cqb4 qb4 0 30f
cqb5 qb5 0 30f
cqb6 qb6 0 30f
cp0 p0 0 40f
cp1 p1 0 40f
cp2 p2 0 40f
cp3 p3 0 40f
cp4 p4 0 40f
cp5 p5 0 40f
cp6 p6 0 40f

* DAC2 code four, then five, one, five: line d4 rises after the second falling clock edge, and
* lines d1 to d4 fall together two periods later and rise again one period after that.
* The bench sources stand in for the comparator's clocked inverter, about 300 ohm with a 100 ps edge.
* Lines d1 to d3 keep the 1 kohm of the static lines, since with 300 ohm there the fast-mode transient
* stopped at its first time step at tt.
rd0 codehigh d0 1k
vfour foursource 0 pwl(0 {vdd} {4*period+150p} {vdd} {4*period+250p} 0 {5*period+150p} 0
+ {5*period+250p} {vdd})
rd1 foursource d1 1k
rd2 foursource d2 1k
rd3 foursource d3 1k
vstep stepsource 0 pwl(0 0 {2*period+150p} 0 {2*period+250p} {vdd} {4*period+150p} {vdd}
+ {4*period+250p} 0 {5*period+150p} 0 {5*period+250p} {vdd})
rd4 stepsource d4 300
rd5 0 d5 1k
rd6 0 d6 1k
* the complement lines, with the same edges
vfourb fourbsource 0 pwl(0 0 {4*period+150p} 0 {4*period+250p} {vdd} {5*period+150p} {vdd}
+ {5*period+250p} 0)
vstepb stepbsource 0 pwl(0 {vdd} {2*period+150p} {vdd} {2*period+250p} 0 {4*period+150p} 0
+ {4*period+250p} {vdd} {5*period+150p} {vdd} {5*period+250p} 0)
rdb0 0 db0 1k
rdb1 fourbsource db1 1k
rdb2 fourbsource db2 1k
rdb3 fourbsource db3 1k
rdb4 stepbsource db4 300
rdb5 codehigh db5 1k
rdb6 codehigh db6 1k
xdac2 d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 sum2p sum2n iu2 vdd 0 dac2

* code-line load: wire, output pin, and the gates of a DAC1 driver (about 12 fF), and on each
* complement line the same without the pin
* A whole DAC1 here, sinking into a bench node, kept the operating point from converging at tt.
cd0 d0 0 52f
cd1 d1 0 52f
cd2 d2 0 52f
cd3 d3 0 52f
cd4 d4 0 52f
cd5 d5 0 52f
cd6 d6 0 52f
cdb0 db0 0 42f
cdb1 db1 0 42f
cdb2 db2 0 42f
cdb3 db3 0 42f
cdb4 db4 0 42f
cdb5 db5 0 42f
cdb6 db6 0 42f

* The inductors fix the operating point against the unbalanced DAC codes. Over the transient their
* currents drift by less than a nanoampere, so both integrators hold still until the step.
* Each integrator is closed for DC through sources that carry only its differential output, so
* that the summing nodes' common mode stays at 0.9 V and a state with the outputs near 0 V can't
* hold itself.
vhold hold 0 0.9
e1p hold1p hold out1n out1p 0.5
e1n hold1n hold out1p out1n 0.5
e2p hold2p hold out2n out2p 0.5
e2n hold2n hold out2p out2n 0.5
l1p sum1p hold1p 10
l1n sum1n hold1n 10
l2p sum2p hold2p 10
l2n sum2n hold2n 10

* The loop benches' rshunt stops the transient at its first step here, together with the inductors.
.option itl1=1000 itl4=100
.nodeset v(xbias.nb)=0.8 v(xbias.pb)={vdd-0.8} v(xbias.y)={vdd} v(xbias.x)=0
* The set-reset latches have no history at the operating point and sat balanced at 0.9 V. With the
* resonator on OTA2's outputs the slow-mode transient then stopped at its first step at ff_hot, so
* each latch starts set instead.
.nodeset v(xquantizer.xcomp0.set)={vdd} v(xquantizer.xcomp0.setb)=0
.nodeset v(xquantizer.xcomp1.set)={vdd} v(xquantizer.xcomp1.setb)=0
.nodeset v(xquantizer.xcomp2.set)={vdd} v(xquantizer.xcomp2.setb)=0
.nodeset v(xquantizer.xcomp3.set)={vdd} v(xquantizer.xcomp3.setb)=0
.nodeset v(xquantizer.xcomp4.set)={vdd} v(xquantizer.xcomp4.setb)=0
.nodeset v(xquantizer.xcomp5.set)={vdd} v(xquantizer.xcomp5.setb)=0
.nodeset v(xquantizer.xcomp6.set)={vdd} v(xquantizer.xcomp6.setb)=0
.save v(out2p) v(out2n) v(xdac2.dp4) v(xdac2.dn4)
.save @m.xint2.xamp.xm9a.msky130_fd_pr__nfet_01v8[id] @m.xint2.xamp.xm10a.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xint2.xamp.xm9b.msky130_fd_pr__nfet_01v8[id] @m.xint2.xamp.xm10b.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set num_threads=1

* Direct part of the step: a straight line through the settled ramp, one and 1.75 periods after
* the switching instant, is the integrated part. Its value at the switching instant less the level
* before the step is the step height, and the 50 % point is found on the output less that ramp.
foreach mode 1 2
  if $mode = 1
    tran 25p 46.875n 0 25p
    let period = 7.8125e-9
  else
    * Sparse stopped the slow-mode transient at its first step at tt once OTA2 kept its fast-mode
    * bias in slow mode, and KLU put the fast-mode outputs at a rail, so each mode has its own solver.
    alterparam period=31.25n
    alterparam fast_level=0
    reset
    option klu
    tran 100p 187.5n 0 100p
    let period = 31.25e-9
  end

  let vdiff = v(out2p)-v(out2n)
  let gate = v(xdac2.dp4)-v(xdac2.dn4)
  let edge = 2*period
  let before_start = 1.75*period
  let t_switch = -1
  let v_before = -100
  let v_first = -100
  let v_second = -100
  let t_half = -1
  meas tran t_switch when gate=0 cross=1 from=$&edge
  meas tran v_before avg vdiff from=$&before_start to=$&edge
  if t_switch > 0
    let first = t_switch+period
    let second = t_switch+1.75*period
    meas tran v_first find vdiff at=$&first
    meas tran v_second find vdiff at=$&second
  end
  let found = 0
  if t_switch > 0 and v_before > -100 and v_first > -100 and v_second > -100
    let slope = (v_second-v_first)/(0.75*period)
    let height = v_first-slope*period-v_before
    if abs(height) > 1e-3
      let direct = (vdiff-slope*(time-t_switch)-v_before)/height
      meas tran t_half when direct=0.5 cross=1 from=$&t_switch
      if t_half > 0
        let found = 1
        let lag_t = (t_half-t_switch)/period
        let lag_ns = (t_half-t_switch)*1e9
        let height_mv = 1000*height
      end
    end
  end

  if found = 1
    if $mode = 1
      echo "lag_fast_t = $&lag_t"
      echo "lag_fast_ns = $&lag_ns"
      echo "step_fast_mv = $&height_mv"
    else
      echo "lag_slow_t = $&lag_t"
      echo "lag_slow_ns = $&lag_ns"
      echo "step_slow_mv = $&height_mv"
    end
  else
    echo "direct step: no switching instant, ramp or 50 % point found in mode $mode"
  end

  * output current of OTA2 from the first step to the end of the last
  * ngspice gives each device's id positive in its own conduction direction, whichever terminal the
  * netlist names the drain, so the PMOS current enters the output and the NMOS current leaves it.
  let out_p = @m.xint2.xamp.xm10a.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xint2.xamp.xm9a.msky130_fd_pr__nfet_01v8[id]
  let out_n = @m.xint2.xamp.xm10b.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xint2.xamp.xm9b.msky130_fd_pr__nfet_01v8[id]
  let peak_vector_p = abs(out_p)
  let peak_vector_n = abs(out_n)
  let standing_vector_p = abs(@m.xint2.xamp.xm10a.msky130_fd_pr__pfet_01v8_lvt[id])
  let standing_vector_n = abs(@m.xint2.xamp.xm10b.msky130_fd_pr__pfet_01v8_lvt[id])
  let window_end = 6*period
  let peak_p = -1
  let peak_n = -1
  let standing_p = -1
  let standing_n = -1
  meas tran peak_p max peak_vector_p from=$&edge to=$&window_end
  meas tran peak_n max peak_vector_n from=$&edge to=$&window_end
  meas tran standing_p avg standing_vector_p from=$&edge to=$&window_end
  meas tran standing_n avg standing_vector_n from=$&edge to=$&window_end
  if peak_p > 0 and peak_n > 0 and standing_p > 1e-6 and standing_n > 1e-6
    let ratio = peak_p/standing_p
    let peak_ua = 1e6*peak_p
    let standing_ua = 1e6*standing_p
    if peak_n/standing_n > ratio
      let ratio = peak_n/standing_n
      let peak_ua = 1e6*peak_n
      let standing_ua = 1e6*standing_n
    end
    if $mode = 1
      echo "ota2_current_ratio_fast = $&ratio"
      echo "ota2_peak_fast_ua = $&peak_ua"
      echo "ota2_standing_fast_ua = $&standing_ua"
    else
      echo "ota2_current_ratio_slow = $&ratio"
      echo "ota2_peak_slow_ua = $&peak_ua"
      echo "ota2_standing_slow_ua = $&standing_ua"
    end
  else
    echo "direct step: no output current figures in mode $mode"
  end
end
.endc
.end
