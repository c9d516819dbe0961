start-up of the bias cell with its amplifier loads
.include ../cells/bias.spice

* supply ramp
* vlive adds the full supply for the operating point and is set to zero before the ramp.
vramp ramp 0 pwl(0 0 100u {vdd})
vlive supply ramp dc {vdd}
rsupply supply vdd 2
rfast vdd fast 10k

* bias under test
xbias ibias1 ibias2 ibias3 fast vdd 0 bias

* ota1 and ota2 input diodes, vtoi amplifier diode
vprobe1 ibias1 load1 0
vprobe2 ibias2 load2 0
vprobe3 ibias3 load3 0
xload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3 load3 load3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
alter vlive dc=0
tran 20n 130u 0 50n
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
