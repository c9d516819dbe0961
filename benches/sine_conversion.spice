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

* -6 dBFS tone in bin 17 of 2048, after a lead-in of 64 cycles, longer than the wake-up in either mode
.param lead_in_cycles=64 record_cycles=2048 tone_bin=17
.param amplitude={0.4*pow(10, -6/20)} frequency={tone_bin/(record_cycles*period)}
vinp inpsource 0 sin(0.9 {amplitude/2} {frequency} 0 0 0)
vinn innsource 0 sin(0.9 {-amplitude/2} {frequency} 0 0 0)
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

* The operating point has no clock history, so each set-reset latch starts set to a code of 4.
.nodeset v(xdut.xquantizer.xcomp0.set)={vdd} v(xdut.xquantizer.xcomp0.setb)=0 v(d0)={vdd}
.nodeset v(xdut.xquantizer.xcomp1.set)={vdd} v(xdut.xquantizer.xcomp1.setb)=0 v(d1)={vdd}
.nodeset v(xdut.xquantizer.xcomp2.set)={vdd} v(xdut.xquantizer.xcomp2.setb)=0 v(d2)={vdd}
.nodeset v(xdut.xquantizer.xcomp3.set)={vdd} v(xdut.xquantizer.xcomp3.setb)=0 v(d3)={vdd}
.nodeset v(xdut.xquantizer.xcomp4.set)=0 v(xdut.xquantizer.xcomp4.setb)={vdd} v(d4)=0
.nodeset v(xdut.xquantizer.xcomp5.set)=0 v(xdut.xquantizer.xcomp5.setb)={vdd} v(d5)=0
.nodeset v(xdut.xquantizer.xcomp6.set)=0 v(xdut.xquantizer.xcomp6.setb)={vdd} v(d6)=0

.save v(clk) v(inp) v(inn) v(vref) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
.save v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)

* the maximum step of the DC conversion in the same mode
.tran {period/16} {(lead_in_cycles+record_cycles+1)*period} 0 {max_step}

.csparam lead_in_cycles={lead_in_cycles}

.control
set num_threads=1
run
echo "lead_in_cycles = $&lead_in_cycles"

set wr_singlescale
set wr_vecnames

* record at the simulator's own time points for the replay and the output currents
* The bench appends the output devices' currents to this line.
wrdata conversion_record.txt v(clk) v(inp) v(inn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)

* code record
linearize v(clk) v(inp) v(inn) v(vref) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
wrdata sine_codes.txt v(clk) v(inp) v(inn) v(vref) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
.endc
