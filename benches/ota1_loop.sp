OTA1 loop gain by Tian's method in the first integrator, fast and slow mode
.include ota1_network.spice

* Rs shorted from the bench for pm_rs_gain_deg, open otherwise
* The short is a 1 uF capacitor, 0.16 ohm at 1 MHz against Rs of about 0.4 kohm. Rs carries no DC
* current, so the operating point is the same with and without it; a resistive short changed the DC
* matrix and left Newton without an operating point at ss_hot and ff_hot.
cshortp amp1p xint1.xamp.ra 1e-21
cshortn amp1n xint1.xamp.rb 1e-21

.csparam high = {vdd}
.save v(out1p) v(out1n) v(amp1p) v(amp1n) v(sum1p) v(sum1n) i(vprobep) i(vproben)

.control
set num_threads=1

* The loop results are kept in the constant plot, since every analysis makes a plot of its own.
let ugf_case = vector(6)*0
let phase_case = vector(6)*0 - 1000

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

* loop gain by Tian's method, voltage injection then current injection, for each case:
* 1 fast differential, 2 fast common mode, 3 fast differential with Rs shorted, 4 slow differential,
* 5 slow common mode
foreach case 1 2 3 4 5
  set phase = 180
  set sign = -1
  if $case = 2 | $case = 5
    set phase = 0
    set sign = 1
  end
  if $case = 3
    alter cshortp = 1u
    alter cshortn = 1u
  end
  if $case = 4
    alter cshortp = 1e-21
    alter cshortn = 1e-21
    alter vfast dc=0
    op
    let op_slow_cm_v = (v(out1p)+v(out1n))/2
    let op_slow_diff_mv = 1000*(v(out1p)-v(out1n))
    print op_slow_cm_v op_slow_diff_mv
    set op_slow_cm = "$&op_slow_cm_v"
  end

  alter @vprobep[acmag]=1
  alter @vproben[acmag]=1
  alter @vproben[acphase]=$phase
  ac dec 20 1meg 10g
  let vx = (v(out1p)+$sign*v(out1n))/2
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
  * the differential loops of both modes, for the datasheet
  if $case = 1 | $case = 4
    set wr_singlescale
    set wr_vecnames
    wrdata ota1_loop_gain_{$case}.txt tdb tph
  end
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

* input-referred noise at 1 MHz in fast mode, a .noise estimate, last because it saves every vector
* The post script sums every contribution under xint1.xamp and under the input resistors, so the
* estimate holds for any device names inside ota1. The record is written only from a live operating point.
alter vfast dc=$&high
save all
option sparse
noise v(out1p,out1n) vinp lin 1 1meg 1meg 1
let fast_cm = $op_fast_cm
if abs(fast_cm-0.9) lt 0.15
  set filetype=ascii
  write ota1_noise.raw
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
let dm_short_ugf = const.ugf_case[3]
let dm_short_pm = 180+const.phase_case[3]
let dm_slow_ugf = const.ugf_case[4]
let dm_slow_pm = 180+const.phase_case[4]
let cm_slow_ugf = const.ugf_case[5]
let cm_slow_pm = 180+const.phase_case[5]
let amplifier_gain = $amplifier_gain
if fast_good and amplifier_gain gt 1
  let dc_gain_db = db(amplifier_gain)
  print dc_gain_db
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
