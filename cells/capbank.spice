.subckt capbank a b fast trim0 trim1 trim2 vdd vss unit=0.78p

* mim sides in um for each branch, at 2 fF/um^2
.param side_fixed = {sqrt(0.64*unit/2e-15)}
.param side_bit0 = {sqrt(0.09*unit/2e-15)}
.param side_bit1 = {sqrt(0.18*unit/2e-15)}
.param side_bit2 = {sqrt(0.36*unit/2e-15)}
.param side_slow = {sqrt(1.92*unit/2e-15)}
.param side_slow0 = {sqrt(0.27*unit/2e-15)}
.param side_slow1 = {sqrt(0.54*unit/2e-15)}
.param side_slow2 = {sqrt(1.08*unit/2e-15)}

* switch widths scale with the branch capacitance
* A regular-Vt gate at 0.9 V is 34 kOhm at ss_cold and 1.62 V, so every switch is LVT.
* The trim bits are sized for Ron*C near 150 ps at ss_cold, the slow-mode branches for 600 ps.
.param width_bit0 = {max(1, 0.09*unit*7e13)}
.param width_bit1 = {max(1, 0.18*unit*7e13)}
.param width_bit2 = {max(1, 0.36*unit*7e13)}
.param width_slow = {max(1, 1.92*unit*1.7e13)}
.param width_slow0 = {max(1, 0.27*unit*1.7e13)}
.param width_slow1 = {max(1, 0.54*unit*1.7e13)}
.param width_slow2 = {max(1, 1.08*unit*1.7e13)}

* fixed part, no switch
xcfixed a b sky130_fd_pr__cap_mim_m3_1 w={side_fixed} l={side_fixed} $ 0.64 of the nominal capacitance, never switched

* trim bits
xcbit0 a nbit0 sky130_fd_pr__cap_mim_m3_1 w={side_bit0} l={side_bit0} $ trim bit 0, 0.09 of nominal
xnbit0 nbit0 on0 b vss sky130_fd_pr__nfet_01v8_lvt w={width_bit0} l=0.15 ad={width_bit0*0.29} as={width_bit0*0.29} pd={2*width_bit0+0.58} ps={2*width_bit0+0.58} $ lvt, conducts at 0.9 V at ss_cold
xpbit0 nbit0 off0 b vdd sky130_fd_pr__pfet_01v8_lvt w={2*width_bit0} l=0.35 ad={width_bit0*0.58} as={width_bit0*0.58} pd={4*width_bit0+0.58} ps={4*width_bit0+0.58} $ lvt at its shortest length, twice the nmos width

xcbit1 a nbit1 sky130_fd_pr__cap_mim_m3_1 w={side_bit1} l={side_bit1} $ trim bit 1, 0.18 of nominal
xnbit1 nbit1 on1 b vss sky130_fd_pr__nfet_01v8_lvt w={width_bit1} l=0.15 ad={width_bit1*0.29} as={width_bit1*0.29} pd={2*width_bit1+0.58} ps={2*width_bit1+0.58} $ lvt, conducts at 0.9 V at ss_cold
xpbit1 nbit1 off1 b vdd sky130_fd_pr__pfet_01v8_lvt w={2*width_bit1} l=0.35 ad={width_bit1*0.58} as={width_bit1*0.58} pd={4*width_bit1+0.58} ps={4*width_bit1+0.58} $ lvt at its shortest length, twice the nmos width

xcbit2 a nbit2 sky130_fd_pr__cap_mim_m3_1 w={side_bit2} l={side_bit2} $ trim bit 2, 0.36 of nominal
xnbit2 nbit2 on2 b vss sky130_fd_pr__nfet_01v8_lvt w={width_bit2} l=0.15 ad={width_bit2*0.29} as={width_bit2*0.29} pd={2*width_bit2+0.58} ps={2*width_bit2+0.58} $ lvt, conducts at 0.9 V at ss_cold
xpbit2 nbit2 off2 b vdd sky130_fd_pr__pfet_01v8_lvt w={2*width_bit2} l=0.35 ad={width_bit2*0.58} as={width_bit2*0.58} pd={4*width_bit2+0.58} ps={4*width_bit2+0.58} $ lvt at its shortest length, twice the nmos width

* slow-mode branches, three times the fast bank
xcslow a nslow sky130_fd_pr__cap_mim_m3_1 w={side_slow} l={side_slow} $ slow mode, three times the fixed part
xnslow nslow slow b vss sky130_fd_pr__nfet_01v8_lvt w={width_slow} l=0.15 ad={width_slow*0.29} as={width_slow*0.29} pd={2*width_slow+0.58} ps={2*width_slow+0.58} $ lvt, conducts at 0.9 V at ss_cold
xpslow nslow fastbuf b vdd sky130_fd_pr__pfet_01v8_lvt w={2*width_slow} l=0.35 ad={width_slow*0.58} as={width_slow*0.58} pd={4*width_slow+0.58} ps={4*width_slow+0.58} $ lvt at its shortest length, twice the nmos width

xcslow0 a nslow0 sky130_fd_pr__cap_mim_m3_1 w={side_slow0} l={side_slow0} $ slow-mode trim bit 0, three times bit 0
xnslow0 nslow0 slowon0 b vss sky130_fd_pr__nfet_01v8_lvt w={width_slow0} l=0.15 ad={width_slow0*0.29} as={width_slow0*0.29} pd={2*width_slow0+0.58} ps={2*width_slow0+0.58} $ lvt, conducts at 0.9 V at ss_cold
xpslow0 nslow0 slowoff0 b vdd sky130_fd_pr__pfet_01v8_lvt w={2*width_slow0} l=0.35 ad={width_slow0*0.58} as={width_slow0*0.58} pd={4*width_slow0+0.58} ps={4*width_slow0+0.58} $ lvt at its shortest length, twice the nmos width

xcslow1 a nslow1 sky130_fd_pr__cap_mim_m3_1 w={side_slow1} l={side_slow1} $ slow-mode trim bit 1, three times bit 1
xnslow1 nslow1 slowon1 b vss sky130_fd_pr__nfet_01v8_lvt w={width_slow1} l=0.15 ad={width_slow1*0.29} as={width_slow1*0.29} pd={2*width_slow1+0.58} ps={2*width_slow1+0.58} $ lvt, conducts at 0.9 V at ss_cold
xpslow1 nslow1 slowoff1 b vdd sky130_fd_pr__pfet_01v8_lvt w={2*width_slow1} l=0.35 ad={width_slow1*0.58} as={width_slow1*0.58} pd={4*width_slow1+0.58} ps={4*width_slow1+0.58} $ lvt at its shortest length, twice the nmos width

xcslow2 a nslow2 sky130_fd_pr__cap_mim_m3_1 w={side_slow2} l={side_slow2} $ slow-mode trim bit 2, three times bit 2
xnslow2 nslow2 slowon2 b vss sky130_fd_pr__nfet_01v8_lvt w={width_slow2} l=0.15 ad={width_slow2*0.29} as={width_slow2*0.29} pd={2*width_slow2+0.58} ps={2*width_slow2+0.58} $ lvt, conducts at 0.9 V at ss_cold
xpslow2 nslow2 slowoff2 b vdd sky130_fd_pr__pfet_01v8_lvt w={2*width_slow2} l=0.35 ad={width_slow2*0.58} as={width_slow2*0.58} pd={4*width_slow2+0.58} ps={4*width_slow2+0.58} $ lvt at its shortest length, twice the nmos width

* switch drivers
xiton0 trim0 off0 vdd vss capbank_inverter
xitoff0 off0 on0 vdd vss capbank_inverter
xiton1 trim1 off1 vdd vss capbank_inverter
xitoff1 off1 on1 vdd vss capbank_inverter
xiton2 trim2 off2 vdd vss capbank_inverter
xitoff2 off2 on2 vdd vss capbank_inverter
xifast fast slow vdd vss capbank_inverter
xifastbuf slow fastbuf vdd vss capbank_inverter

* slow-mode trim: on when the bit is set and fast is low
xnor0 fastbuf off0 slowon0 vdd vss capbank_nor
xnor1 fastbuf off1 slowon1 vdd vss capbank_nor
xnor2 fastbuf off2 slowon2 vdd vss capbank_nor
xislow0 slowon0 slowoff0 vdd vss capbank_inverter
xislow1 slowon1 slowoff1 vdd vss capbank_inverter
xislow2 slowon2 slowoff2 vdd vss capbank_inverter
.ends capbank

.subckt capbank_inverter in out vdd vss
* static control levels, minimum devices
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static control level
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, twice the nmos width
.ends capbank_inverter

.subckt capbank_nor in1 in2 out vdd vss
xn1 out in1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static control level
xn2 out in2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static control level
xp1 mid in1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair at twice the inverter width
xp2 out in2 mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair at twice the inverter width
.ends capbank_nor
