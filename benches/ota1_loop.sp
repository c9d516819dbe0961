OTA1 loop gain by Tian's method in the first integrator, fast and slow mode
.include ../cells/bias.spice
.include ../cells/vtoi.spice
.include ../cells/capbank.spice
.include ../cells/ota1.spice
.include ../cells/ota2.spice
.include ../cells/int1.spice
.include ../cells/int2.spice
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
vinn innsource 0 0.9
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

* second integrator as the load
xint2 out1p out1n sum2p sum2n out2p out2n out2p out2n vcm ibias2 fast trim0 trim1 trim2 vdd 0 int2

* both DACs at a static code of four of seven units
vcodehigh codehigh 0 {vdd}
rd0 codehigh d0 1k
rd1 codehigh d1 1k
rd2 codehigh d2 1k
rd3 codehigh d3 1k
rd4 0 d4 1k
rd5 0 d5 1k
rd6 0 d6 1k
xdac1 d0 d1 d2 d3 d4 d5 d6 sum1p sum1n iu1 vdd 0 dac1
xdac2 d0 d1 d2 d3 d4 d5 d6 sum2p sum2n iu2 vdd 0 dac2

* quantizer on the second integrator's outputs
* The clock is held low. Held high, the middle comparator sits metastable at the balanced operating point.
vclock clocksource 0 0
rclock clocksource clk 50
xquantizer out2p out2n clk iu3 vcm q0 q1 q2 q3 q4 q5 q6 vdd 0 quantizer

* The inductors fix the operating point against the unbalanced DAC code and are open above 1 Hz.
l1p sum1p out1n 1g
l1n sum1n out1p 1g
l2p sum2p out2n 1g
l2n sum2n out2p 1g

* Rs shorted from the bench for pm_rs_gain_deg, open otherwise
* The short is a 1 uF capacitor, 0.16 ohm at 1 MHz against Rs of about 0.4 kohm. Rs carries no DC
* current, so the operating point is the same with and without it; a resistive short changed the DC
* matrix and left Newton without an operating point at ss_hot and ff_hot.
cshortp amp1p xint1.xamp.ra 1e-21
cshortn amp1n xint1.xamp.rb 1e-21

* Newton needs a path to ground at the comparators' floating tail nodes, and 1 Tohm is invisible to every figure.
.option rshunt=1e12
* A smaller gmin lets Newton reach the operating point at every corner, with Rs as drawn and as faulted.
.option gmin=1e-15
.nodeset v(xbias.nb)=0.8 v(xbias.pb)={vdd-0.8} v(xbias.y)={vdd} v(xbias.x)=0
.save v(out1p) v(out1n) v(amp1p) v(amp1n) v(sum1p) v(sum1n) i(vprobep) i(vproben)

.control
set num_threads=1

* fast mode operating point
op
let op_cm_v = (v(out1p)+v(out1n))/2
let op_diff_mv = 1000*(v(out1p)-v(out1n))
print op_cm_v op_diff_mv
set op_fast_cm = "$&op_cm_v"

* amplifier gain at 1 kHz under its loads, from the voltage injection
alter @vprobep[acmag]=1
alter @vproben[acmag]=1
alter @vproben[acphase]=180
ac lin 1 1k 1k
let amplifier_gain = mag((v(amp1p)-v(amp1n))/(v(sum1p)-v(sum1n)))
set amplifier_gain = "$&amplifier_gain"
alter @vprobep[acmag]=0
alter @vproben[acmag]=0

* input-referred noise at 1 MHz, a .noise estimate
* Every ota1 device's share is summed by name, and the input resistors' share beside it.
save all
option sparse
noise v(out1p,out1n) vinp lin 1 1meg 1meg 1
setplot noise1
* The foreach lists carry each device with its model, since a variable cannot be followed by a dot.
let ota1_sq = 0
foreach device xm1a.msky130_fd_pr__nfet_01v8_lvt xm1b.msky130_fd_pr__nfet_01v8_lvt xmc1.msky130_fd_pr__nfet_01v8_lvt xmc2.msky130_fd_pr__nfet_01v8_lvt
  let ota1_sq = ota1_sq + "onoise.m.xint1.xamp.$device"^2
end
foreach device xmbn.msky130_fd_pr__nfet_01v8 xmbp1.msky130_fd_pr__nfet_01v8 xmbt2.msky130_fd_pr__nfet_01v8 xmt1.msky130_fd_pr__nfet_01v8
  let ota1_sq = ota1_sq + "onoise.m.xint1.xamp.$device"^2
end
foreach device xm6a.msky130_fd_pr__nfet_01v8 xm7a.msky130_fd_pr__nfet_01v8 xm6b.msky130_fd_pr__nfet_01v8 xm7b.msky130_fd_pr__nfet_01v8
  let ota1_sq = ota1_sq + "onoise.m.xint1.xamp.$device"^2
end
foreach device xmta.msky130_fd_pr__nfet_01v8 xmsa.msky130_fd_pr__nfet_01v8 xmtb.msky130_fd_pr__nfet_01v8 xmsb.msky130_fd_pr__nfet_01v8
  let ota1_sq = ota1_sq + "onoise.m.xint1.xamp.$device"^2
end
foreach device xm9a.msky130_fd_pr__nfet_01v8 xm9b.msky130_fd_pr__nfet_01v8 xmrna.msky130_fd_pr__nfet_01v8 xmcna.msky130_fd_pr__nfet_01v8
  let ota1_sq = ota1_sq + "onoise.m.xint1.xamp.$device"^2
end
foreach device xmdna.msky130_fd_pr__nfet_01v8 xmrnb.msky130_fd_pr__nfet_01v8 xmcnb.msky130_fd_pr__nfet_01v8 xmdnb.msky130_fd_pr__nfet_01v8
  let ota1_sq = ota1_sq + "onoise.m.xint1.xamp.$device"^2
end
foreach device xmfn1.msky130_fd_pr__nfet_01v8 xmfn2.msky130_fd_pr__nfet_01v8 xmct.msky130_fd_pr__nfet_01v8 xsu_sink.msky130_fd_pr__nfet_01v8
  let ota1_sq = ota1_sq + "onoise.m.xint1.xamp.$device"^2
end
foreach device xsu_pa.msky130_fd_pr__nfet_01v8 xsu_pb.msky130_fd_pr__nfet_01v8
  let ota1_sq = ota1_sq + "onoise.m.xint1.xamp.$device"^2
end
foreach device xmbp2.msky130_fd_pr__pfet_01v8_lvt xmbt1.msky130_fd_pr__pfet_01v8_lvt xm3a.msky130_fd_pr__pfet_01v8_lvt xm3b.msky130_fd_pr__pfet_01v8_lvt
  let ota1_sq = ota1_sq + "onoise.m.xint1.xamp.$device"^2
end
foreach device xm4a.msky130_fd_pr__pfet_01v8_lvt xm4b.msky130_fd_pr__pfet_01v8_lvt xm5a.msky130_fd_pr__pfet_01v8_lvt xm8a.msky130_fd_pr__pfet_01v8_lvt
  let ota1_sq = ota1_sq + "onoise.m.xint1.xamp.$device"^2
end
foreach device xm5b.msky130_fd_pr__pfet_01v8_lvt xm8b.msky130_fd_pr__pfet_01v8_lvt xm10a.msky130_fd_pr__pfet_01v8_lvt xm10b.msky130_fd_pr__pfet_01v8_lvt
  let ota1_sq = ota1_sq + "onoise.m.xint1.xamp.$device"^2
end
foreach device xmrpa.msky130_fd_pr__pfet_01v8_lvt xmcpa.msky130_fd_pr__pfet_01v8_lvt xmrpb.msky130_fd_pr__pfet_01v8_lvt xmcpb.msky130_fd_pr__pfet_01v8_lvt
  let ota1_sq = ota1_sq + "onoise.m.xint1.xamp.$device"^2
end
foreach device xmd1.msky130_fd_pr__pfet_01v8_lvt xmd2.msky130_fd_pr__pfet_01v8_lvt xsu_copy.msky130_fd_pr__pfet_01v8_lvt
  let ota1_sq = ota1_sq + "onoise.m.xint1.xamp.$device"^2
end
foreach device xmfp1.msky130_fd_pr__pfet_01v8 xmfp2.msky130_fd_pr__pfet_01v8
  let ota1_sq = ota1_sq + "onoise.m.xint1.xamp.$device"^2
end
foreach part xrs1a.rbody xrs1a.rhead xrs2a.rbody xrs2a.rhead xrs1b.rbody xrs1b.rhead
  let ota1_sq = ota1_sq + "onoise_r.xint1.xamp.$part"^2
end
foreach part xrs2b.rbody xrs2b.rhead xrcp.rbody xrcp.rhead xrcn.rbody xrcn.rhead
  let ota1_sq = ota1_sq + "onoise_r.xint1.xamp.$part"^2
end
let rin_sq = 0
foreach part xrinp.rbody xrinp.rhead xrinn.rbody xrinn.rhead
  let rin_sq = rin_sq + "onoise_r.xint1.$part"^2
end
let noise_gain = onoise_spectrum/inoise_spectrum
let ota1_noise = 1e9*sqrt(ota1_sq)/noise_gain
let rin_noise = 1e9*sqrt(rin_sq)/noise_gain
set ota1_noise = "$&ota1_noise"
set rin_noise = "$&rin_noise"

* differential, voltage injection then current injection
alter @vprobep[acmag]=1
alter @vproben[acmag]=1
alter @vproben[acphase]=180
ac dec 20 1meg 10g
let vx = (v(out1p)-v(out1n))/2
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
alter @iproben[acphase]=180
ac dec 20 1meg 10g
let ix = (i(vprobep)-i(vproben))/2
let tv = -(1+ac2.vx)/ac2.vx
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
let vx = (v(out1p)+v(out1n))/2
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
alter @iproben[acphase]=0
ac dec 20 1meg 10g
let ix = (i(vprobep)+i(vproben))/2
let tv = -(1+ac4.vx)/ac4.vx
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

* differential with Rs shorted
alter cshortp = 1u
alter cshortn = 1u
alter @iprobep[acmag]=0
alter @iproben[acmag]=0
alter @vprobep[acmag]=1
alter @vproben[acmag]=1
alter @vproben[acphase]=180
ac dec 20 1meg 10g
let vx = (v(out1p)-v(out1n))/2
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
alter @iproben[acphase]=180
ac dec 20 1meg 10g
let ix = (i(vprobep)-i(vproben))/2
let tv = -(1+ac6.vx)/ac6.vx
let ti = -ix/(1+ix)
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let ugf = 0
meas ac ugf when tdb=0 fall=last
let ph = -1000
meas ac ph find tph at=ugf
set dm_short_ugf = "$&ugf"
set dm_short_ph = "$&ph"
alter cshortp = 1e-21
alter cshortn = 1e-21

* slow mode operating point
alter vfast dc=0
alter @iprobep[acmag]=0
alter @iproben[acmag]=0
op
let op_slow_cm_v = (v(out1p)+v(out1n))/2
let op_slow_diff_mv = 1000*(v(out1p)-v(out1n))
print op_slow_cm_v op_slow_diff_mv
set op_slow_cm = "$&op_slow_cm_v"

* slow mode, differential
alter @vprobep[acmag]=1
alter @vproben[acmag]=1
alter @vproben[acphase]=180
ac dec 20 1meg 10g
let vx = (v(out1p)-v(out1n))/2
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
alter @iproben[acphase]=180
ac dec 20 1meg 10g
let ix = (i(vprobep)-i(vproben))/2
let tv = -(1+ac8.vx)/ac8.vx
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
let vx = (v(out1p)+v(out1n))/2
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
alter @iproben[acphase]=0
ac dec 20 1meg 10g
let ix = (i(vprobep)+i(vproben))/2
let tv = -(1+ac10.vx)/ac10.vx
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
let dm_short_ugf = $dm_short_ugf
let dm_short_pm = 180+$dm_short_ph
let dm_slow_ugf = $dm_slow_ugf
let dm_slow_pm = 180+$dm_slow_ph
let cm_slow_ugf = $cm_slow_ugf
let cm_slow_pm = 180+$cm_slow_ph
let amplifier_gain = $amplifier_gain
let ota1_noise = $ota1_noise
let rin_noise = $rin_noise
if fast_good and amplifier_gain gt 1
  let dc_gain_db = db(amplifier_gain)
  print dc_gain_db
end
if fast_good and ota1_noise gt 0 and rin_noise gt 0
  let ota1_noise_nv = ota1_noise
  let rin_noise_nv = rin_noise
  print ota1_noise_nv rin_noise_nv
end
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
if fast_good and dm_fast_ugf gt 0 and dm_fast_pm gt -500 and dm_short_ugf gt 0 and dm_short_pm gt -500
  let pm_rs_shorted_deg = dm_short_pm
  let pm_rs_gain_deg = dm_fast_pm - dm_short_pm
  print pm_rs_shorted_deg pm_rs_gain_deg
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
