OTA2 loop gain by Tian's method in the second integrator, fast and slow mode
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
vinp inpsource 0 0.9
vinn innsource 0 0.9
rinp inpsource inp 20
rinn innsource inn 20

* references as in the top level
xbias ibias1 ibias2 ibias3 fast vdd 0 bias
xvtoi vref ibias3 iu1 iu2 iu3 vcm vdd 0 vtoi

* first integrator as the source
xint1 inp inn sum1p sum1n out1p out1n out1p out1n vcm ibias1 fast trim0 trim1 trim2 vdd 0 int1

* second integrator with its probes between the amplifier outputs and everything they drive
xint2 out1p out1n sum2p sum2n amp2p amp2n out2p out2n vcm ibias2 fast trim0 trim1 trim2 vdd 0 int2
vprobep amp2p out2p dc 0 ac 0
vproben amp2n out2n dc 0 ac 0
iprobep 0 out2p dc 0 ac 0
iproben 0 out2n dc 0 ac 0

* resonator load on the second integrator, into the first summing nodes as in the top level
xresonator out2p out2n sum1n sum1p 0 resonator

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
* Each integrator is closed for DC through sources that carry only its differential output, so
* that the summing nodes' common mode stays at 0.9 V and a state with the outputs near 0 V can't
* hold itself.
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
.nodeset v(xbias.nb)=0.8 v(xbias.pb)={vdd-0.8} v(xbias.y)={vdd} v(xbias.x)=0
.save v(out2p) v(out2n) i(vprobep) i(vproben)

.control
set num_threads=1

* The loop results are kept in the constant plot, since every analysis makes a plot of its own.
let ugf_case = vector(5)*0
let phase_case = vector(5)*0 - 1000

* fast mode operating point
op
let op_cm_v = (v(out2p)+v(out2n))/2
let op_diff_mv = 1000*(v(out2p)-v(out2n))
print op_cm_v op_diff_mv
set op_fast_cm = "$&op_cm_v"

* loop gain by Tian's method, voltage injection then current injection, for each case:
* 1 fast differential, 2 fast common mode, 3 slow differential, 4 slow common mode
foreach case 1 2 3 4
  set phase = 180
  set sign = -1
  if $case = 2 | $case = 4
    set phase = 0
    set sign = 1
  end
  if $case = 3
    alter vfast dc=0
    op
    let op_slow_cm_v = (v(out2p)+v(out2n))/2
    let op_slow_diff_mv = 1000*(v(out2p)-v(out2n))
    print op_slow_cm_v op_slow_diff_mv
    set op_slow_cm = "$&op_slow_cm_v"
  end

  alter @vprobep[acmag]=1
  alter @vproben[acmag]=1
  alter @vproben[acphase]=$phase
  ac dec 20 1meg 10g
  let vx = (v(out2p)+$sign*v(out2n))/2
  set voltage_plot = "$curplot"
  alter @vprobep[acmag]=0
  alter @vproben[acmag]=0
  alter @iprobep[acmag]=1
  alter @iproben[acmag]=1
  alter @iproben[acphase]=$phase
  ac dec 20 1meg 10g
  let ix = (i(vprobep)+$sign*i(vproben))/2
  alter @iprobep[acmag]=0
  alter @iproben[acmag]=0

  let tv = -(1+{$voltage_plot}.vx)/{$voltage_plot}.vx
  let ti = -ix/(1+ix)
  let t = (tv*ti-1)/(tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let ugf = 0
  meas ac ugf when tdb=0 fall=last
  let ph = -1000
  meas ac ph find tph at=ugf
  * The loop through both integrators and the resonator puts a notch at the resonator's zero, where
  * the unwrapped phase loses a whole turn, so the phase at the crossing is read within -360 to 0 degrees.
  if ph > -999
    let ph = ph-360*floor((ph+360)/360)
  end
  let const.ugf_case[$case] = ugf
  let const.phase_case[$case] = ph
end

* figures, each only when its operating point is sane and its measure ran
let fast_cm = $op_fast_cm
let slow_cm = $op_slow_cm
let fast_good = abs(fast_cm-0.9) lt 0.15
let slow_good = abs(slow_cm-0.9) lt 0.15
let dm_fast_ugf = const.ugf_case[1]
let dm_fast_pm = 180+const.phase_case[1]
let cm_fast_ugf = const.ugf_case[2]
let cm_fast_pm = 180+const.phase_case[2]
let dm_slow_ugf = const.ugf_case[3]
let dm_slow_pm = 180+const.phase_case[3]
let cm_slow_ugf = const.ugf_case[4]
let cm_slow_pm = 180+const.phase_case[4]
if fast_good and dm_fast_ugf gt 0 and dm_fast_pm gt -500
  let ugf_mhz = dm_fast_ugf/1e6
  let pm_deg = dm_fast_pm
  print ugf_mhz pm_deg
end
if fast_good and cm_fast_ugf gt 0 and cm_fast_pm gt -500
  let cm_ugf_mhz = cm_fast_ugf/1e6
  let cm_pm_deg = cm_fast_pm
  print cm_ugf_mhz cm_pm_deg
end
if slow_good and dm_slow_ugf gt 0 and dm_slow_pm gt -500
  let ugf_slow_mhz = dm_slow_ugf/1e6
  let pm_slow_deg = dm_slow_pm
  print ugf_slow_mhz pm_slow_deg
end
if slow_good and cm_slow_ugf gt 0 and cm_slow_pm gt -500
  let cm_ugf_slow_mhz = cm_slow_ugf/1e6
  let cm_pm_slow_deg = cm_slow_pm
  print cm_ugf_slow_mhz cm_pm_slow_deg
end
.endc
.end
