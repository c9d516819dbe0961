Loop figures for the behavioural model: integrator transfers, amplifier gains in place and input noise
.include ota1_network.spice

.csparam high = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all

* fast mode, then slow mode, each with its own noise band
foreach mode 1 2
  if $mode = 2
    set name = slow
    alter vfast dc=0
    set band = "lin 4 0.25meg 1meg"
    set zero = 0.58meg
  else
    set name = fast
    alter vfast dc=$&high
    set band = "lin 4 1meg 4meg"
    set zero = 2.32meg
  end
  * differential input of 1 V, half on each side
  * Each analysis finds its own operating point. A dead one shows as a low amplifier gain, which the
  * model rejects, so no separate op is run.
  option klu
  alter @vinp[acmag]=0.5
  alter @vinn[acmag]=0.5
  alter @vinn[acphase]=180
  ac dec 1 1k 1g
  let u = v(inpsource)-v(innsource)
  let vx1 = v(sum1p)-v(sum1n)
  let vo1 = v(out1p)-v(out1n)
  let vx2 = v(sum2p)-v(sum2n)
  let vo2 = v(out2p)-v(out2n)
  let iin = i(vinn)-i(vinp)
  let ires = i(vmeterresp)-i(vmeterresn)
  let i2 = i(vmeter2p)-i(vmeter2n)
  let gain1 = vo1/vx1
  let gain2 = vo2/vx2
  let rin = (u-vx1)/iin
  * C1 carries the resonator's current as well as the input current.
  let omega_rc1 = rin*(iin+ires)/(vo1+vx1)
  let r2 = (vo1-vx2)/i2
  let feedback2 = (vo2+vx2)/(vo1-vx2)
  wrdata model_ac_{$name}.txt gain1 gain2 rin omega_rc1 r2 feedback2

  * resonator current into the first summing nodes per volt of the second output, at the NTF zero
  ac lin 1 $zero $zero
  let resonator = (i(vmeterresp)-i(vmeterresn))/(v(out2p)-v(out2n))
  wrdata model_resonator_{$name}.txt resonator
  alter @vinp[acmag]=0
  alter @vinn[acmag]=0

  * input-referred noise over the band, a .noise estimate
  * A summary after every point makes ngspice keep each device's contribution. The integrated noise
  * is dropped, so that the spectrum is the plot written.
  option sparse
  noise v(out1p,out1n) vinp $band 1
  destroy $curplot
  set filetype=ascii
  write model_noise_{$name}.raw
  destroy all
end
.endc
.end
