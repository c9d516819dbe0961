.include ../cells/rosebay_droop.spice

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* reference, from a high-impedance bench source
vreference referencesource 0 0.4
rreference referencesource vref 1k
creference vref 0 2p

* clock, 100 ps edges through 50 ohm
vclock clocksource 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclock clocksource clk 50

* input, +0.5 of full scale after the wake-up lead-in, then -0.5 after 32 settling cycles, 96 measured
* cycles each
.param settle_cycles=32 measured_cycles=96
.param vin_pos=0.2 vin_neg=-0.2 step_time={(lead_in_cycles+measured_cycles)*period}
vinp inpsource 0 pwl(0 {0.9+vin_pos/2} {step_time} {0.9+vin_pos/2} {step_time+0.5n} {0.9+vin_neg/2})
vinn innsource 0 pwl(0 {0.9-vin_pos/2} {step_time} {0.9-vin_pos/2} {step_time+0.5n} {0.9-vin_neg/2})
rinp inpsource inp 20
rinn innsource inn 20

* mode and trim pins
vfast fastsource 0 {fast_level}
rfast fastsource fast 1k
vtrim0 trim0source 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 trim1source 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2source 0 {vdd*floor(trim/4)}
rtrim0 trim0source trim0 1k
rtrim1 trim1source trim1 1k
rtrim2 trim2source trim2 1k

xdut inp inn vref clk fast trim0 trim1 trim2 d0 d1 d2 d3 d4 d5 d6 vdd 0 rosebay_droop

* output load, the next stage's flip-flop inputs
cload0 d0 0 10f
cload1 d1 0 10f
cload2 d2 0 10f
cload3 d3 0 10f
cload4 d4 0 10f
cload5 d5 0 10f
cload6 d6 0 10f

* The comparators' set-reset latches start decided. Balanced at mid-rail at the operating point, they
* leave both code lines of every pair half-way, both switches of every DAC unit half on and the unit
* stacks out of saturation, which kicks the DAC reference diodes' gates for microseconds. A .nodeset
* does not survive ngspice's gmin stepping there, so the operating point holds them (.ic) and the
* transient releases them.
.ic v(xdut.xquantizer.xcomp0.set)={vdd} v(xdut.xquantizer.xcomp0.setb)=0
.ic v(xdut.xquantizer.xcomp1.set)={vdd} v(xdut.xquantizer.xcomp1.setb)=0
.ic v(xdut.xquantizer.xcomp2.set)={vdd} v(xdut.xquantizer.xcomp2.setb)=0
.ic v(xdut.xquantizer.xcomp3.set)={vdd} v(xdut.xquantizer.xcomp3.setb)=0
.ic v(xdut.xquantizer.xcomp4.set)={vdd} v(xdut.xquantizer.xcomp4.setb)=0
.ic v(xdut.xquantizer.xcomp5.set)=0 v(xdut.xquantizer.xcomp5.setb)={vdd}
.ic v(xdut.xquantizer.xcomp6.set)=0 v(xdut.xquantizer.xcomp6.setb)={vdd}

.save v(clk) v(inp) v(inn) v(vref) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
.save v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n) v(supply) i(vsupply)
.save @m.xdut.xdac1.xu5_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac1.xu5_switch.xswn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xdac1.xu1_switch.xswp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac1.xu1_switch.xswn.msky130_fd_pr__nfet_01v8[id]

* bias figures of the wake-up
.save v(xdut.vcm) @m.xdut.xdac1.xu0_s0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac1.xret_p.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xdac2.xu0_s0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac2.xret_p.msky130_fd_pr__pfet_01v8_lvt[id]

* The output currents peak for a few hundred picoseconds after each clock edge. In fast mode the solver's
* own steps of up to a sixteenth of a period read the peaks about 10 % low and a 122 ps maximum step holds
* them within 2 %, while in slow mode its own steps already do, so max_step is a sixteenth of a period there.
.tran {period/16} {step_time+(settle_cycles+measured_cycles)*period} 0 {max_step}

.csparam period={period}
.csparam half_vdd={vdd/2}
.csparam window_pos={lead_in_cycles*period}
.csparam window_neg={step_time+settle_cycles*period}
.csparam window_end={step_time}
.csparam lead_in_cycles={lead_in_cycles}
.csparam settle_cycles={settle_cycles}
.csparam measured_cycles={measured_cycles}

.control
set num_threads=1
run
echo "lead_in_cycles = $&lead_in_cycles"
echo "settle_cycles = $&settle_cycles"
echo "measured_cycles = $&measured_cycles"

* supply power over the measured cycles of the positive input
let supply_power = -v(supply)*i(vsupply)*1000
meas tran power_mw avg supply_power from=$&window_pos to=$&window_end
print power_mw

* loop delay
* At +0.5 of full scale DAC1 unit 5 toggles, at -0.5 unit 1. The unit's current changes sides where
* its two switch currents cross, as in dac_edges. Four such crossings in each measured window are
* timed from the clock's falling edge before them, and the worst is kept. The clock search starts a
* quarter period before the window, whose start falls on a falling clock edge.
let eld_worst = 0
let eld_found = 0
foreach window 1 2
  if $window = 1
    let window_start = window_pos
    let dac_switch = @m.xdut.xdac1.xu5_switch.xswp.msky130_fd_pr__nfet_01v8[id]-@m.xdut.xdac1.xu5_switch.xswn.msky130_fd_pr__nfet_01v8[id]
  else
    let window_start = window_neg
    let dac_switch = @m.xdut.xdac1.xu1_switch.xswp.msky130_fd_pr__nfet_01v8[id]-@m.xdut.xdac1.xu1_switch.xswn.msky130_fd_pr__nfet_01v8[id]
  end
  let clock_start = window_start-period/4
  foreach edge 1 2 3 4
    let dac_edge = -1
    let clock_edge = -1
    meas tran dac_edge when dac_switch=0 cross=$edge from=$&window_start
    meas tran clock_edge when v(clk)=$&half_vdd fall=last from=$&clock_start to=$&dac_edge
    if dac_edge > 0 and clock_edge > 0
      let eld_found = eld_found+1
      if dac_edge-clock_edge > eld_worst
        let eld_worst = dac_edge-clock_edge
      end
    end
  end
end
if eld_found eq 8
  let eld_ns = eld_worst*1e9
  print eld_ns
else
  echo "loop delay: only $&eld_found of 8 DAC1 edges found"
end

set wr_singlescale
set wr_vecnames

* record at the simulator's own time points for the replay, the output currents and the wake-up
* The bench appends the output devices' currents to this line.
wrdata conversion_record.txt v(clk) v(inp) v(inn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n) v(xdut.vcm) @m.xdut.xdac1.xu0_s0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac1.xret_p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xdac2.xu0_s0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac2.xret_p.msky130_fd_pr__pfet_01v8_lvt[id]

* code record
linearize v(clk) v(inp) v(inn) v(vref) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
wrdata dc_codes.txt v(clk) v(inp) v(inn) v(vref) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
.endc
