V-to-I converter loop gain with the DAC and ladder loads
.include ../cells/bias.spice
.include ../cells/vtoi.spice
.include ../cells/dac1.spice
.include ../cells/dac2.spice
.include ../cells/ladder.spice

* supplies and reference
vsupply vdd 0 {vdd}
vref_src vref_bench 0 0.4
rref_src vref_bench vref 1k
vsum sum 0 0.9

* bias cell for the amplifier current
xbias bias1 bias2 ibias vdd vdd 0 bias
xbias_load1 bias1 bias1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_load2 bias2 bias2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads: both DACs at code 4 and the ladder
.subckt loads iu1 iu2 iu3 vcm sum vdd vss
xdac1 vdd vdd vdd vdd vss vss vss vss vss vss vss vdd vdd vdd sum1p sum1n iu1 vdd vss dac1
xdac2 vdd vdd vdd vdd vss vss vss vss vss vss vss vdd vdd vdd sum2p sum2n iu2 vdd vss dac2
rsum1p sum1p sum 100
rsum1n sum1n sum 100
rsum2p sum2p sum 100
rsum2n sum2n sum 100
xladder iu3 refp1 refp2 refp3 refn1 refn2 refn3 vcm vss ladder
.ends loads

* whole cell for the operating point
xvtoi vref ibias iu1 iu2 iu3 vcm vdd 0 vtoi
vmeter1 iu1 load1 0
vmeter2 iu2 load2 0
vmeter3 iu3 load3 0
xloads load1 load2 load3 vcm sum vdd 0 loads

* The cell has no pin on its amplifier output, so the loop is measured on a second copy built
* from its two halves with the probe between them.
xamp vref_loop fb_loop ibias_loop gate_amp pcas_loop vdd 0 vtoi_amp
vprobe gate_copy gate_amp dc 0 ac 1
iprobe 0 gate_amp dc 0 ac 0
xcopy gate_copy pcas_loop fb_loop iu1_loop iu2_loop iu3_loop vcm_loop vdd 0 vtoi_copy
xloads_loop iu1_loop iu2_loop iu3_loop vcm_loop sum vdd 0 loads
rref_loop vref_bench vref_loop 1k
xbias_loop bias1_loop bias2_loop ibias_loop vdd vdd 0 bias
xbias_loop1 bias1_loop bias1_loop 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_loop2 bias2_loop bias2_loop 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.nodeset v(xbias.nb)=0.8 v(xbias.pb)={vdd-0.8} v(xbias.y)={vdd} v(xbias.x)=0
.nodeset v(xbias_loop.nb)=0.8 v(xbias_loop.pb)={vdd-0.8} v(xbias_loop.y)={vdd} v(xbias_loop.x)=0

.control
set num_threads=1
save vmeter1#branch vmeter2#branch vmeter3#branch vcm xvtoi.fb gate_amp vprobe#branch

* operating point
op
let iu1_ua = i(vmeter1)*1e6
let iu2_ua = i(vmeter2)*1e6
let iu3_ua = i(vmeter3)*1e6
let vcm_v = v(vcm)
let vref_error_mv = (v(xvtoi.fb) - 0.4)*1e3
echo "iu1_ua = $&iu1_ua"
echo "iu2_ua = $&iu2_ua"
echo "iu3_ua = $&iu3_ua"
echo "vcm_v = $&vcm_v"
echo "vref_error_mv = $&vref_error_mv"

* voltage injection
ac dec 10 100 1g
let va1 = v(gate_amp)

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 10 100 1g
let ia2 = i(vprobe)

* loop gain
let tv = -ac1.va1/(ac1.va1 + 1)
let ti = -(1 + ia2)/ia2
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let dc_gain_db = loop_db[0]
echo "dc_gain_db = $&dc_gain_db"
let ugf = -1
meas ac ugf when loop_db=0 fall=1
if ugf > 0
  let phase_at_ugf = -1000
  meas ac phase_at_ugf find loop_deg at=ugf
  if phase_at_ugf > -999
    let ugf_mhz = ugf/1e6
    let pm_deg = 180 + phase_at_ugf
    echo "ugf_mhz = $&ugf_mhz"
    echo "pm_deg = $&pm_deg"
  end
end
.endc
.end
