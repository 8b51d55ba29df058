* metsdd saturation margins (vds - vdss) of the bias and core devices that must stay saturated, and the
* replica offset in - vrep, awake at 10 pA
.param ileak = 10p
.param t_inject = 1
.param vinj = 0
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/channel_closed.inc
.include benches/static_controls.inc
.include circuits/metsdd_channel.spice

.control
op
let offset = v(in) - v(xch.xcore.vrep)
echo "replica_offset_v = $&offset" > offset.txt
echo "* block device margin_v" > margins.txt
foreach dev xmdin xmcin xmdcore xmccore xmdota xmcota xmmfd xmvn
  set name = n.xch.xbias.{$dev}.nsg13_hv_nmos
  let margin = @{$name}[vsat]
  echo "bias_dist $dev $&margin" >> margins.txt
end
foreach dev xmmfp1 xmmfp2 xmvp
  set name = n.xch.xbias.{$dev}.nsg13_hv_pmos
  let margin = @{$name}[vsat]
  echo "bias_dist $dev $&margin" >> margins.txt
end
foreach dev xmsink xmcasn xmn1sink xmsinkdio xmrepdio xmcasndio xmcaspref xmshift
  set name = n.xch.xcore.{$dev}.nsg13_hv_nmos
  let margin = @{$name}[vsat]
  echo "csa_core $dev $&margin" >> margins.txt
end
foreach dev xm1 xmload xmcasp xmfol xmfolsrc xmn1 xmbias xmsinkref xmrepref xmcasnref xmcaspdio xmservosrc xmfloortail
  set name = n.xch.xcore.{$dev}.nsg13_hv_pmos
  let margin = @{$name}[vsat]
  echo "csa_core $dev $&margin" >> margins.txt
end
.endc
.end
