Majtrim headroom: Vds minus Vdsat of the analog devices at both ends of the input range

xdut vdd 0 dvdd ibias inp out out tout atest code5 code4 code3 code2 code1 code0 cmp mon majtrim
.include cells/majtrim.sp

* supplies and bias
vsupply vdd 0 {vdd}
vlogic dvdd 0 {dvdd}
ibias vdd ibias 10u

* input through the bridge, load and tester pins
.param input_level=1.4
vsource source 0 {input_level}
rsource source inp 1k
cload out 0 10p
rtout tout 0 1meg
ratest atest 0 1meg

* code 32, buffer mode
vcode5 drive5 0 {dvdd}
rcode5 drive5 code5 1k
rcode4 0 code4 1k
rcode3 0 code3 1k
rcode2 0 code2 1k
rcode1 0 code1 1k
rcode0 0 code0 1k
rcmp 0 cmp 1k
rmon 0 mon 1k

.control
* devices that must stay saturated
* The DAC's steering switches are left out. At code 32 in buffer mode xmb5,
* xma0 to xma4 and xmbh pass their units in triode by design, and xma5, xmb0 to
* xmb4 and xmah are off. The level shifters and test switches are not analog
* stages and are not listed either.
set nmos = ( xcore.x1.xm1 xcore.x1.xm2 xcore.x1.xmc1 xcore.x1.xmc2 xcore.x1.xmd xcore.x1.xmt )
foreach unit 0 1 2 3 4 5 h
  set nmos = ( $nmos xcore.x2.xmu$unit xcore.x2.xmc$unit )
end
set nmos = ( $nmos xcore.x2.xmr1 xcore.x2.xmr4 )
set nmos = ( $nmos xstage2.xm7 xbias.xmb1 xbias.xmb2 xbias.xmb3 xbias.xmb4 xbias.xmb5 )
set pmos = ( xcore.x1.xmtr xcore.x1.xm3 xcore.x1.xm4 xcore.x1.xmc3 xcore.x1.xmc4 )
set pmos = ( $pmos xcore.x2.xmr2 xcore.x2.xmr3 xstage2.xm6 xbias.xmp2 xbias.xmp3 xbias.xmp4 )

set margins = ( )
set worst_devices = ( )
foreach level 1.4 2.0
  * Each operating point starts cold after a reset. Started from the 1.4 V
  * solution, the 2.0 V search failed at tt, and its transient fallback too.
  alterparam input_level = $level
  reset
  op

  * A failed operating point can leave a shifter latch half way, and then the
  * switch states assumed above are wrong. Only good states are counted, so a
  * vector that is missing fails too.
  let good = 0
  if abs(v(inp) - $level) < 10m
    let good = good + 1
  end
  if abs(v(out) - v(inp)) < 20m
    let good = good + 1
  end
  if v(xdut.c5) > v(vdd) - 0.1
    let good = good + 1
  end
  foreach node xdut.c4 xdut.c3 xdut.c2 xdut.c1 xdut.c0 xdut.cmpv xdut.monv
    if v($node) < 0.1
      let good = good + 1
    end
  end
  if good < 10
    echo "headroom: the operating point at $level V is not the buffer at code 32"
    quit 1
  end

  * Vds - Vdsat in mV, with vdss, the PSP model's own saturation voltage
  echo "input $level V, Vds - Vdsat in mV:"
  let worst = 1e6
  let total = 0
  let counted = 0
  set worst_device = none
  foreach device $nmos
    unlet margin
    let margin = 1e3*(abs(@n.xdut.{$device}.nsg13_hv_nmos[vds]) - abs(@n.xdut.{$device}.nsg13_hv_nmos[vdss]))
    echo "  $device $&margin"
    let total = total + 1
    if margin < worst
      let worst = margin
      set worst_device = $device
    end
    if margin >= worst
      let counted = counted + 1
    end
  end
  foreach device $pmos
    unlet margin
    let margin = 1e3*(abs(@n.xdut.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xdut.{$device}.nsg13_hv_pmos[vdss]))
    echo "  $device $&margin"
    let total = total + 1
    if margin < worst
      let worst = margin
      set worst_device = $device
    end
    if margin >= worst
      let counted = counted + 1
    end
  end

  * NaN compares false both ways, so a device with no number is not counted.
  if counted < total
    echo "headroom: a device at $level V has no margin"
    quit 1
  end
  set margins = ( $margins "$&worst" )
  set worst_devices = ( $worst_devices $worst_device )
end

* figures only once both levels are complete
echo "margin_mv = $margins[1]"
echo "input 1.4 V, smallest margin at $worst_devices[1]"
echo "margin_mv = $margins[2]"
echo "input 2.0 V, smallest margin at $worst_devices[2]"
.endc

.end
