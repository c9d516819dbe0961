OTA2 loop gain by Tian's method in the second integrator, fast and slow mode
.include ../cells/capbank.spice
.include ../cells/ota1.spice
.include ../cells/ota2.spice
.include ../cells/int1.spice
.include ../cells/int2.spice

* supply and common-mode reference
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vreference vcmsource 0 0.9
rreference vcmsource vcm 500
creference vcm 0 10p

* bias currents as the bias cell delivers them, 20 uA fast and 5 uA slow
ibias1 vdd ibias1 20u
ibias2 vdd ibias2 20u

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

* first integrator as the source, with its dac1 estimate
xint1 inp inn sum1p sum1n out1p out1n out1p out1n vcm ibias1 fast trim0 trim1 trim2 vdd 0 int1
idac1p sum1p 0 2.855u
idac1n sum1n 0 -2.855u
cdac1p sum1p 0 60f
cdac1n sum1n 0 60f

* second integrator with its probes between the amplifier outputs and the network
xint2 out1p out1n sum2p sum2n amp2p amp2n out2p out2n vcm ibias2 fast trim0 trim1 trim2 vdd 0 int2
vprobep amp2p out2p dc 0 ac 0
vproben amp2n out2n dc 0 ac 0
iprobep 0 out2p dc 0 ac 0
iproben 0 out2n dc 0 ac 0

* dac2 estimate, code 4 of 7, and the seven comparator inputs
idac2p sum2p 0 2.855u
idac2n sum2n 0 -2.855u
cdac2p sum2p 0 40f
cdac2n sum2n 0 40f
cquantizerp out2p 0 120f
cquantizern out2n 0 120f

* The inductors fix the operating point against the unbalanced DAC code and are open above 1 Hz.
l1p sum1p out1n 1g
l1n sum1n out1p 1g
l2p sum2p out2n 1g
l2n sum2n out2p 1g

.nodeset v(sum1p)=0.9 v(sum1n)=0.9 v(out2p)=0.9 v(out2n)=0.9
.nodeset v(sum2p)=0.9 v(sum2n)=0.9 v(out2p)=0.9 v(out2n)=0.9 v(amp2p)=0.9 v(amp2n)=0.9
.nodeset v(xint1.xamp.v1a)=0.8 v(xint1.xamp.v1b)=0.8 v(xint1.xamp.tail)=0.3
.nodeset v(xint2.xamp.v1a)=0.8 v(xint2.xamp.v1b)=0.8 v(xint2.xamp.tail)=0.3

.nodeset v(xint1.xamp.v2a)=0.75 v(xint1.xamp.v2b)=0.75 v(xint1.xamp.m6a)=0.85 v(xint1.xamp.m6b)=0.85 v(xint1.xamp.cmfb)=0.85 v(xint1.xamp.cm)=0.9 v(xint1.xamp.ctail)=0.3
.nodeset v(xint2.xamp.v2a)=0.75 v(xint2.xamp.v2b)=0.75 v(xint2.xamp.m6a)=0.85 v(xint2.xamp.m6b)=0.85 v(xint2.xamp.cmfb)=0.85 v(xint2.xamp.cm)=0.9 v(xint2.xamp.ctail)=0.3
.nodeset v(xint1.xamp.v2a)=0.75 v(xint1.xamp.v2b)=0.75 v(xint1.xamp.m6a)=0.85 v(xint1.xamp.m6b)=0.85 v(xint1.xamp.cmfb)=0.85 v(xint1.xamp.cm)=0.9 v(xint1.xamp.ctail)=0.3
.nodeset v(xint2.xamp.v2a)=0.75 v(xint2.xamp.v2b)=0.75 v(xint2.xamp.m6a)=0.85 v(xint2.xamp.m6b)=0.85 v(xint2.xamp.cmfb)=0.85 v(xint2.xamp.cm)=0.9 v(xint2.xamp.ctail)=0.3
.save v(out2p) v(out2n) i(vprobep) i(vproben)

.control
set num_threads=1

* fast mode operating point
op
let op_cm_v = (v(out2p)+v(out2n))/2
let op_diff_mv = 1000*(v(out2p)-v(out2n))
print op_cm_v op_diff_mv
set op_fast_cm = "$&op_cm_v"

* differential, voltage injection then current injection
alter @vprobep[acmag]=1
alter @vproben[acmag]=1
alter @vproben[acphase]=180
ac dec 20 1meg 10g
let vx = (v(out2p)-v(out2n))/2
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
alter @iproben[acphase]=180
ac dec 20 1meg 10g
let ix = (i(vprobep)-i(vproben))/2
let tv = -(1+ac1.vx)/ac1.vx
let ti = -ix/(1+ix)
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let ugf = 0
meas ac ugf when tdb=0 fall=last
let ph = -1000
meas ac ph find tph at=ugf
set dm_fast_ugf = "$&ugf"
set dm_fast_ph = "$&ph"

* common mode
alter @iprobep[acmag]=0
alter @iproben[acmag]=0
alter @vprobep[acmag]=1
alter @vproben[acmag]=1
alter @vproben[acphase]=0
ac dec 20 1meg 10g
let vx = (v(out2p)+v(out2n))/2
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
alter @iproben[acphase]=0
ac dec 20 1meg 10g
let ix = (i(vprobep)+i(vproben))/2
let tv = -(1+ac3.vx)/ac3.vx
let ti = -ix/(1+ix)
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let ugf = 0
meas ac ugf when tdb=0 fall=last
let ph = -1000
meas ac ph find tph at=ugf
set cm_fast_ugf = "$&ugf"
set cm_fast_ph = "$&ph"

* slow mode operating point
alter vfast dc=0
alter ibias1 dc=5u
alter ibias2 dc=5u
alter @iprobep[acmag]=0
alter @iproben[acmag]=0
op
let op_slow_cm_v = (v(out2p)+v(out2n))/2
let op_slow_diff_mv = 1000*(v(out2p)-v(out2n))
print op_slow_cm_v op_slow_diff_mv
set op_slow_cm = "$&op_slow_cm_v"

* slow mode, differential
alter @vprobep[acmag]=1
alter @vproben[acmag]=1
alter @vproben[acphase]=180
ac dec 20 1meg 10g
let vx = (v(out2p)-v(out2n))/2
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
alter @iproben[acphase]=180
ac dec 20 1meg 10g
let ix = (i(vprobep)-i(vproben))/2
let tv = -(1+ac5.vx)/ac5.vx
let ti = -ix/(1+ix)
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let ugf = 0
meas ac ugf when tdb=0 fall=last
let ph = -1000
meas ac ph find tph at=ugf
set dm_slow_ugf = "$&ugf"
set dm_slow_ph = "$&ph"

* slow mode, common mode
alter @iprobep[acmag]=0
alter @iproben[acmag]=0
alter @vprobep[acmag]=1
alter @vproben[acmag]=1
alter @vproben[acphase]=0
ac dec 20 1meg 10g
let vx = (v(out2p)+v(out2n))/2
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
alter @iproben[acphase]=0
ac dec 20 1meg 10g
let ix = (i(vprobep)+i(vproben))/2
let tv = -(1+ac7.vx)/ac7.vx
let ti = -ix/(1+ix)
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let ugf = 0
meas ac ugf when tdb=0 fall=last
let ph = -1000
meas ac ph find tph at=ugf
set cm_slow_ugf = "$&ugf"
set cm_slow_ph = "$&ph"

* figures, each only when its operating point is sane and its measure ran
let fast_cm = $op_fast_cm
let slow_cm = $op_slow_cm
let fast_good = abs(fast_cm-0.9) lt 0.15
let slow_good = abs(slow_cm-0.9) lt 0.15
let dm_fast_ugf = $dm_fast_ugf
let dm_fast_pm = 180+$dm_fast_ph
let cm_fast_ugf = $cm_fast_ugf
let cm_fast_pm = 180+$cm_fast_ph
let dm_slow_ugf = $dm_slow_ugf
let dm_slow_pm = 180+$dm_slow_ph
let cm_slow_ugf = $cm_slow_ugf
let cm_slow_pm = 180+$cm_slow_ph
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
