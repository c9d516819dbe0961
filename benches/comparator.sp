comparator: offset at three ladder thresholds, decision time and supply current
.include ../cells/clkbuf.spice
.include ../cells/ladder.spice
.include ../cells/comparator.spice
.include ../cells/dac1.spice
.include ../cells/dac2.spice

.param period = 7.8125n
.param lsb = 0.142857
.param lead = 4

* ramp of +/-1 LSB about each threshold, 16 steps of 0.125 LSB
.param cycles = 16
.param span = {lsb}
* The ramp spans one LSB either side of each threshold, so that an outer comparator with a large
* offset still trips inside it. Its steps add 0.036 LSB rms of rounding to each offset, which adds
* in quadrature to the sigma it measures and raises a sigma of 0.15 LSB by 0.004 LSB.
.param centre_c = 0
.param centre_t = {3*lsb}
.param centre_b = {-3*lsb}
.param ta = {lead*period}
.param tb = {(lead+cycles)*period}
.param tstop = {(lead+cycles+1)*period}

* supplies
vsupply vdd 0 {vdd}
vsupply_c vdd_c 0 {vdd}
vground vss 0 0

* bench clock, 128 MHz, rising at half a period
vclock clk_src 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclock clk_src clk 50

* Iu follows vref across a res_high_po copy of Rref, as the V-to-I converter will make it
vref vref_node 0 0.4
vref_sense vref_node rref_top 0
xrref1 rref_top rref1 0 sky130_fd_pr__res_high_po w=1.41 l=42.21
xrref2 rref1 rref2 0 sky130_fd_pr__res_high_po w=1.41 l=42.21
xrref3 rref2 rref3 0 sky130_fd_pr__res_high_po w=1.41 l=42.21
xrref4 rref3 rref4 0 sky130_fd_pr__res_high_po w=1.41 l=42.21
xrref5 rref4 rref5 0 sky130_fd_pr__res_high_po w=1.41 l=42.21
xrref6 rref5 rref6 0 sky130_fd_pr__res_high_po w=1.41 l=42.21
xrref7 rref6 0 0 sky130_fd_pr__res_high_po w=1.41 l=42.21
fiu 0 ip vref_sense 1

* bench vcm behind a decoupled source impedance
vcm_src vcm_ideal 0 0.9
rcm vcm_ideal vcm 10k
ccm vcm 0 2p

* quantizer context
xclock clk ck ckb vdd vss clkbuf
xladder ip refp1 refp2 refp3 refn1 refn2 refn3 vcm vss ladder

* the other four comparators' clock load and the clock wires
cck_rest ck 0 40f
cckb_rest ckb 0 80f
cck_wire ck 0 40f
cckb_wire ckb 0 40f

* ramp shape, held for the first cycles
vramp ramp 0 pwl(0 -1 {ta} -1 {tb} 1)

* OTA2 closed-loop output: a few hundred ohms, loaded by C2 in series with Rz to the summing node
vsum sum 0 0.9

* centre comparator, threshold 0
bsrc_cp src_cp 0 v = 0.9 + 0.5*({centre_c} + {span}*v(ramp))
bsrc_cn src_cn 0 v = 0.9 - 0.5*({centre_c} + {span}*v(ramp))
rout_cp src_cp inp_c 300
rout_cn src_cn inn_c 300
rz_cp inp_c z_cp 12.2k
rz_cn inn_c z_cn 12.2k
c2_cp z_cp sum 0.48p
c2_cn z_cn sum 0.48p
xc inp_c inn_c vcm vcm ck ckb d_c db_c q_c vdd_c vss comparator
cload_c d_c 0 30f
cloadb_c db_c 0 30f
cpin_c q_c 0 40f

* top comparator, threshold +3 LSB
bsrc_tp src_tp 0 v = 0.9 + 0.5*({centre_t} + {span}*v(ramp))
bsrc_tn src_tn 0 v = 0.9 - 0.5*({centre_t} + {span}*v(ramp))
rout_tp src_tp inp_t 300
rout_tn src_tn inn_t 300
rz_tp inp_t z_tp 12.2k
rz_tn inn_t z_tn 12.2k
c2_tp z_tp sum 0.48p
c2_tn z_tn sum 0.48p
xt inp_t inn_t refp3 refn3 ck ckb d_t db_t q_t vdd vss comparator
cload_t d_t 0 30f
cloadb_t db_t 0 30f
cpin_t q_t 0 40f

* bottom comparator, threshold -3 LSB, taps swapped
bsrc_bp src_bp 0 v = 0.9 + 0.5*({centre_b} + {span}*v(ramp))
bsrc_bn src_bn 0 v = 0.9 - 0.5*({centre_b} + {span}*v(ramp))
rout_bp src_bp inp_b 300
rout_bn src_bn inn_b 300
rz_bp inp_b z_bp 12.2k
rz_bn inn_b z_bn 12.2k
c2_bp z_bp sum 0.48p
c2_bn z_bn sum 0.48p
xb inp_b inn_b refn3 refp3 ck ckb d_b db_b q_b vdd vss comparator
cload_b d_b 0 30f
cloadb_b db_b 0 30f
cpin_b q_b 0 40f

* next stage of each code line pair: one DAC1 and one DAC2 switch pair with its driver, each switching
* a unit current from the bench, with 30 fF of wire on each line in cload and cloadb above, and the
* output pin's 30 fF of wire and 10 fF of load in cpin
xswitch1_c d_c db_c dp1_c dn1_c sum sum s1_c vdd vss dac1_switch
xswitch1_t d_t db_t dp1_t dn1_t sum sum s1_t vdd vss dac1_switch
xswitch1_b d_b db_b dp1_b dn1_b sum sum s1_b vdd vss dac1_switch
xswitch2_c d_c db_c dp2_c dn2_c sum sum s2_c vdd vss dac2_switch
xswitch2_t d_t db_t dp2_t dn2_t sum sum s2_t vdd vss dac2_switch
xswitch2_b d_b db_b dp2_b dn2_b sum sum s2_b vdd vss dac2_switch
iunit1_c s1_c 0 5.714u
iunit1_t s1_t 0 5.714u
iunit1_b s1_b 0 5.714u
iunit2_c s2_c 0 5.714u
iunit2_t s2_t 0 5.714u
iunit2_b s2_b 0 5.714u

* values the control section needs
.csparam period = {period}
.csparam lsb = {lsb}
.csparam ta = {ta}
.csparam tb = {tb}
.csparam tstop = {tstop}
.csparam half = {vdd/2}
.csparam high = {0.9*vdd}
.csparam low = {0.1*vdd}

.control
set num_threads=1
save ck d_c d_t d_b inp_c inn_c inp_t inn_t inp_b inn_b refp3 refn3 xc.set xt.set xb.set i(vsupply_c)
tran 50p $&tstop

* Each offset is taken at the rising ck edge before d first rises, with the inputs and taps read
* just before that edge. The decision time is taken at the same edge, where the overdrive lies
* between zero and one ramp step (18 mV).
let failed = 0
let decision = 0
foreach name c t b
  let td = -1
  meas tran td when v(d_$name)=$&half rise=1 from=$&ta
  if td < 0
    echo "no trip found on comparator $name"
    let failed = 1
  else
    let edge = floor((td - period/2)/period)*period + period/2
    let before = edge - 100p
    meas tran vp_$name find v(inp_$name) at=$&before
    meas tran vn_$name find v(inn_$name) at=$&before
    meas tran vtp_$name find v(refp3) at=$&before
    meas tran vtn_$name find v(refn3) at=$&before
    let vin_$name = vp_$name - vn_$name
    let vtap_$name = vtp_$name - vtn_$name

    let t_ck = -1
    let t_set = -1
    meas tran t_ck when v(ck)=$&half rise=1 from=$&before
    meas tran t_set when v(x{$name}.set)=$&high rise=1 from=$&t_ck
    let delay = t_set - t_ck
    if t_ck < 0 | t_set < 0 | delay > period/2
      echo "no decision within half a period on comparator $name"
      let failed = 1
    end
    if delay > decision
      let decision = delay
    end
  end
end

if failed = 0
  let offset_lsb = vin_c/lsb
  let offset_top_lsb = (vin_t - vtap_t)/lsb
  let offset_bottom_lsb = (vin_b + vtap_b)/lsb
  let decision_ns = decision*1e9
  echo "offset_lsb = $&offset_lsb"
  echo "offset_top_lsb = $&offset_top_lsb"
  echo "offset_bottom_lsb = $&offset_bottom_lsb"
  echo "decision_ns = $&decision_ns"
end

* centre comparator supply over the ramp
let supply = 0
meas tran supply avg i(vsupply_c) from=$&ta to=$&tb
if supply < 0
  let supply_ua = -supply*1e6
  echo "supply_ua = $&supply_ua"
end
.endc

.end
