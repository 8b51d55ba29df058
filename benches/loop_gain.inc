* loop gain by two injections at the probe, awake and with the input reset closed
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
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 1k 10g
  let probe_i = i(vprobe)
  let probe_v = v(probe_x)
  wrdata loop_{$name}_v.txt real(probe_i) imag(probe_i) real(probe_v) imag(probe_v)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1k 10g
  let probe_i = i(vprobe)
  let probe_v = v(probe_x)
  wrdata loop_{$name}_i.txt real(probe_i) imag(probe_i) real(probe_v) imag(probe_v)
end
.endc
