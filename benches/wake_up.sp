Rosebay-Droop wake-up after a change from slow to fast mode
.include ../cells/rosebay_droop.spice

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* reference, from a high-impedance bench source
vreference referencesource 0 0.4
rreference referencesource vref 1k
creference vref 0 2p

* The clock runs at 32 MHz for the slow lead-in, then at 128 MHz from the falling edge where fast rises,
* 100 ps edges through 50 ohm.
.param slow_period=31.25n fast_period=7.8125n slow_cycles=32 fast_cycles=160
.param switch_time={slow_cycles*slow_period}
vclock_slow clockslow 0 pulse(0 {vdd} {slow_period/2} 100p 100p {slow_period/2-100p} {slow_period} {slow_cycles})
vclock_fast clocksource clockslow pulse(0 {vdd} {switch_time+fast_period/2} 100p 100p {fast_period/2-100p} {fast_period})
rclock clocksource clk 50

* input, +0.5 of full scale
vinp inpsource 0 1.0
vinn innsource 0 0.8
rinp inpsource inp 20
rinn innsource inn 20

* mode and trim pins
vfast fastsource 0 pwl(0 0 {switch_time} 0 {switch_time+100p} {vdd})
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

* The operating point has no clock history. Each set-reset latch and code line is held to a code of 4
* while it is found, since a .nodeset left four latches the other way.
.ic v(xdut.xquantizer.xcomp0.set)={vdd} v(xdut.xquantizer.xcomp0.setb)=0 v(d0)={vdd}
.ic v(xdut.xquantizer.xcomp1.set)={vdd} v(xdut.xquantizer.xcomp1.setb)=0 v(d1)={vdd}
.ic v(xdut.xquantizer.xcomp2.set)={vdd} v(xdut.xquantizer.xcomp2.setb)=0 v(d2)={vdd}
.ic v(xdut.xquantizer.xcomp3.set)={vdd} v(xdut.xquantizer.xcomp3.setb)=0 v(d3)={vdd}
.ic v(xdut.xquantizer.xcomp4.set)=0 v(xdut.xquantizer.xcomp4.setb)={vdd} v(d4)=0
.ic v(xdut.xquantizer.xcomp5.set)=0 v(xdut.xquantizer.xcomp5.setb)={vdd} v(d5)=0
.ic v(xdut.xquantizer.xcomp6.set)=0 v(xdut.xquantizer.xcomp6.setb)={vdd} v(d6)=0

.save v(clk) v(fast) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(xdut.vcm)
.save @m.xdut.xdac1.xu0_s0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac1.xret_p.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xdac2.xu0_s0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac2.xret_p.msky130_fd_pr__pfet_01v8_lvt[id]

* The bias figures are cycle means, which the solver's own steps resolve.
.tran {fast_period/16} {switch_time+(fast_cycles+1)*fast_period}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata wake_up_record.txt v(clk) v(fast) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(xdut.vcm) @m.xdut.xdac1.xu0_s0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac1.xret_p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xdac2.xu0_s0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac2.xret_p.msky130_fd_pr__pfet_01v8_lvt[id]
.endc
.end
