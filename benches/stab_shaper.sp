* metsdd shaper amplifier loop gain, awake and in input reset, broken at the OTA output probe
.param ileak = 10p
.param t_inject = 1
.param vinj = 0
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/static_controls.inc
.include circuits/metsdd_channel.spice

Iprobe 0 xch.xshaper.oo dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
foreach level 0 1
  if $level = 1
    let high = @vddd[dc]
    alter vreset dc = $&high
    set name = reset
  else
    set name = awake
  end
  alter v.xch.xshaper.vloop acmag = 1
  alter iprobe acmag = 0
  ac dec 20 1k 10g
  let probe_i = i(v.xch.xshaper.vloop)
  let probe_v = v(xch.xshaper.oo)
  wrdata loop_{$name}_v.txt real(probe_i) imag(probe_i) real(probe_v) imag(probe_v)
  alter v.xch.xshaper.vloop acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1k 10g
  let probe_i = i(v.xch.xshaper.vloop)
  let probe_v = v(xch.xshaper.oo)
  wrdata loop_{$name}_i.txt real(probe_i) imag(probe_i) real(probe_v) imag(probe_v)
end
.endc
.end
