OTA1 loop gain by Tian's method in the first integrator, fast-mode differential loop only
.include ota1_network.spice

.save v(out1p) v(out1n) i(vprobep) i(vproben)

.control
set num_threads=1

* operating point
op
let op_cm_v = (v(out1p)+v(out1n))/2
let op_diff_mv = 1000*(v(out1p)-v(out1n))
print op_cm_v op_diff_mv
set op_cm = "$&op_cm_v"

* differential loop gain, voltage injection then current injection
alter @vprobep[acmag]=1
alter @vproben[acmag]=1
alter @vproben[acphase]=180
ac dec 20 1meg 10g
let vx = (v(out1p)-v(out1n))/2
set voltage_plot = "$curplot"
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
alter @iproben[acphase]=180
ac dec 20 1meg 10g
let ix = (i(vprobep)-i(vproben))/2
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

* figures, only when the operating point is sane and both measures ran
let op_cm = $op_cm
if abs(op_cm-0.9) lt 0.15 and ugf gt 0 and ph gt -500
  let ugf_mhz = ugf/1e6
  let pm_deg = 180+ph
  print ugf_mhz pm_deg
end
.endc
.end
