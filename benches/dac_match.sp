DAC unit current spread of DAC1 and DAC2 in one mismatch sample
.include ../cells/bias.spice
.include ../cells/vtoi.spice
.include ../cells/dac1.spice
.include ../cells/dac2.spice
.include ../cells/ladder.spice

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* reference, from a high-impedance bench source
vreference referencesource 0 0.4
rreference referencesource vref 1k
creference vref 0 2p

* references as in the top level, with the amplifiers' bias diodes on ibias1 and ibias2
xbias ibias1 ibias2 ibias3 vdd vdd 0 bias
xbias_load1 ibias1 ibias1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_load2 ibias2 ibias2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvtoi vref ibias3 iu1 iu2 iu3 vcm vdd 0 vtoi
xladder iu3 refp1 refp2 refp3 refn1 refn2 refn3 vcm 0 ladder

* one-hot code lines, unit k alone high at run k and none at run 7, through the driving inverter's
* resistance
vrun run 0 0
bcode0 code0 0 v = {vdd}*(abs(v(run)-0) < 0.5)
bcode1 code1 0 v = {vdd}*(abs(v(run)-1) < 0.5)
bcode2 code2 0 v = {vdd}*(abs(v(run)-2) < 0.5)
bcode3 code3 0 v = {vdd}*(abs(v(run)-3) < 0.5)
bcode4 code4 0 v = {vdd}*(abs(v(run)-4) < 0.5)
bcode5 code5 0 v = {vdd}*(abs(v(run)-5) < 0.5)
bcode6 code6 0 v = {vdd}*(abs(v(run)-6) < 0.5)
rcode0 code0 d0 1k
rcode1 code1 d1 1k
rcode2 code2 d2 1k
rcode3 code3 d3 1k
rcode4 code4 d4 1k
rcode5 code5 d5 1k
rcode6 code6 d6 1k
* and their complements
bcodeb0 codeb0 0 v = {vdd}*(abs(v(run)-0) > 0.5)
bcodeb1 codeb1 0 v = {vdd}*(abs(v(run)-1) > 0.5)
bcodeb2 codeb2 0 v = {vdd}*(abs(v(run)-2) > 0.5)
bcodeb3 codeb3 0 v = {vdd}*(abs(v(run)-3) > 0.5)
bcodeb4 codeb4 0 v = {vdd}*(abs(v(run)-4) > 0.5)
bcodeb5 codeb5 0 v = {vdd}*(abs(v(run)-5) > 0.5)
bcodeb6 codeb6 0 v = {vdd}*(abs(v(run)-6) > 0.5)
rcodeb0 codeb0 db0 1k
rcodeb1 codeb1 db1 1k
rcodeb2 codeb2 db2 1k
rcodeb3 codeb3 db3 1k
rcodeb4 codeb4 db4 1k
rcodeb5 codeb5 db5 1k
rcodeb6 codeb6 db6 1k

xdac1 d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 sum1p sum1n iu1 vdd 0 dac1
xdac2 d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 sum2p sum2n iu2 vdd 0 dac2

* summing nodes held at 0.9 V behind 100 ohm, within a few millivolts as the integrators hold them
vsum sum 0 0.9
vmeter1p sum1p load1p 0
vmeter1n sum1n load1n 0
vmeter2p sum2p load2p 0
vmeter2n sum2n load2n 0
rload1p load1p sum 100
rload1n load1n sum 100
rload2p load2p sum 100
rload2n load2n sum 100

.nodeset v(xbias.nb)=0.8 v(xbias.pb)={vdd-0.8} v(xbias.y)={vdd} v(xbias.x)=0

.control
set num_threads=1
save vmeter1p#branch vmeter2p#branch sum1p sum1n sum2p sum2n

* Each unit in turn alone on outp, then none. The return sources and the other units add the same
* current in every run, so the difference to the run with none is the unit current. The sweep starts
* each run from the last one's solution.
dc vrun 0 7 1
let current1 = i(vmeter1p)
let current2 = i(vmeter2p)
let worst_offset = vecmax(abs(v(sum1p)-0.9))
foreach node sum1n sum2p sum2n
  let offset = vecmax(abs(v($node)-0.9))
  if offset > worst_offset
    let worst_offset = offset
  end
end

* spread across the seven units, standard deviation with n-1 over the mean
* A unit on outp draws its current out of the meter, so the meter reads less by that current.
let unit1 = current1[7] - current1[0,6]
let unit2 = current2[7] - current2[0,6]
let mean1 = mean(unit1)
let mean2 = mean(unit2)
let spread1 = sqrt(mean((unit1-mean1)^2)*7/6)
let spread2 = sqrt(mean((unit2-mean2)^2)*7/6)
let iu1_ua = mean1*1e6
let iu2_ua = mean2*1e6
let sum_offset_mv = worst_offset*1e3
print iu1_ua iu2_ua sum_offset_mv

* The figures need unit currents near Iu in DAC1 and near 2.4 times those in DAC2, and summing nodes
* near 0.9 V in every run.
if mean1 > 4e-6 and mean1 < 8e-6 and mean2 > 2*mean1 and mean2 < 3*mean1 and worst_offset < 0.01
  let dac1_spread_pct = 100*spread1/mean1
  let dac2_spread_pct = 100*spread2/mean2
  print dac1_spread_pct dac2_spread_pct

  * each unit, for the behavioural model
  foreach k 0 1 2 3 4 5 6
    let unit_na = unit1[$k]*1e9
    echo "dac1_unit{$k}_na = $&unit_na"
    let unit_na = unit2[$k]*1e9
    echo "dac2_unit{$k}_na = $&unit_na"
  end
else
  echo "unit currents or summing nodes out of range"
end
.endc
.end
