start-up of the bias cell with its amplifier and V-to-I loads
.include ../cells/bias.spice
.include ../cells/ota1.spice
.include ../cells/ota2.spice
.include ../cells/vtoi.spice
.include ../cells/dac1.spice
.include ../cells/dac2.spice
.include ../cells/ladder.spice

* supply ramp
* vlive adds the full supply for the operating point and is set to zero before the ramp.
vramp ramp 0 pwl(0 0 100u {vdd})
vlive supply ramp dc {vdd}
rsupply supply vdd 2
rfast vdd fast 10k

* bias under test
xbias ibias1 ibias2 ibias3 fast vdd 0 bias

* loads: both amplifiers and the V-to-I converter with its own loads
* The amplifiers' inputs sit at vcm and their sense pins on their outputs, as in the integrators.
vprobe1 ibias1 load1 0
vprobe2 ibias2 load2 0
vprobe3 ibias3 load3 0
xota1 vcm vcm out1p out1n out1p out1n vcm load1 fast vdd 0 ota1
xota2 vcm vcm out2p out2n out2p out2n vcm load2 fast vdd 0 ota2
vreference referencesource 0 0.4
rreference referencesource vref 1k
creference vref 0 2p
xvtoi vref load3 iu1 iu2 iu3 vcm vdd 0 vtoi
xdac1 vdd vdd vdd vdd 0 0 0 0 0 0 0 vdd vdd vdd vcm vcm iu1 vdd 0 dac1
xdac2 vdd vdd vdd vdd 0 0 0 0 0 0 0 vdd vdd vdd vcm vcm iu2 vdd 0 dac2
xladder iu3 refp1 refp2 refp3 refn1 refn2 refn3 vcm 0 ladder

* live state of the core for the operating point
.nodeset v(xbias.nb)=0.8 v(xbias.pb)={vdd-0.8} v(xbias.y)={vdd} v(xbias.x)=0

.control
set num_threads=1
save i(vprobe1) i(vprobe3)

* live operating point
op
let live = i(vprobe3)
set live = "$&live"
let i_live_ua = live*1e6
let ibias1_live_ua = i(vprobe1)*1e6
echo "i_live_ua = $&i_live_ua"
echo "ibias1_live_ua = $&ibias1_live_ua"

* ramp from 0 V
* A 200 ns step is 3.6 mV of the supply ramp, and the start-up latch's own edges set smaller steps.
alter vlive dc=0
tran 100n 130u 0 200n
let iref = i(vprobe3)
let final = -1
meas tran final avg iref from=125u to=130u
let crossing = -1
let band = abs(iref - final) - 0.02 * abs(final)
meas tran crossing when band=0 cross=last
let ilive = $live
if final > 0
  let i_final_ua = final*1e6
  echo "i_final_ua = $&i_final_ua"
  if ilive > 1e-6
    let live_error_pct = 100*abs(final - ilive)/ilive
    echo "live_error_pct = $&live_error_pct"
  end
  if crossing > 0
    if crossing > 100u
      let settle_us = (crossing - 100u)*1e6
      echo "settle_us = $&settle_us"
    else
      echo "settle_us = 0"
    end
  end
end
.endc
.end
