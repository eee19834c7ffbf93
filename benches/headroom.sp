Majtrim headroom: Vds minus Vdsat of the analog devices in both ranges at both ends of the input range

xdut vdd 0 dvdd ibias inp out out tout atest code5 code4 code3 code2 code1 code0 cmp mon fast majtrim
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

* range, normal or fast
.param fast_bit=0
vfast drivefast 0 {fast_bit*dvdd}
rfast drivefast fast 1k

.control
* benches/headroom.py fills in the devices of each range, found by their nets
set normal_devices = ( )
set fast_devices = ( )

set margins = ( )
foreach bit 0 1
  if $bit eq 0
    set range = normal
    set devices = ( $normal_devices )
  else
    set range = fast
    set devices = ( $fast_devices )
  end
  alterparam fast_bit = $bit

  foreach level 1.4 2.0
    * Each operating point starts cold after a reset. Started from the 1.4 V
    * solution, the 2.0 V search failed at tt, and its transient fallback too.
    alterparam input_level = $level
    reset
    op

    * A failed operating point can leave a shifter latch half way, and then the
    * DAC's and the range's switches are not in the states that leaving them out
    * assumes. Only good states are counted, so a vector that is missing fails too.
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
    let fast_high = $bit * v(vdd)
    if abs(v(xdut.fastv) - fast_high) < 0.1
      let good = good + 1
    end
    if abs(v(xdut.fastvb) - (v(vdd) - fast_high)) < 0.1
      let good = good + 1
    end
    if good < 12
      echo "headroom: the operating point at $level V is not the buffer at code 32 in the $range range"
      quit 1
    end

    * Vds - Vdsat in mV, with vdss, the PSP model's own saturation voltage
    echo "$range range, input $level V, Vds - Vdsat in mV:"
    let worst = 1e6
    let total = 0
    let counted = 0
    set worst_device = none
    foreach device $devices
      unlet margin
      let margin = 1e3*(abs(@{$device}[vds]) - abs(@{$device}[vdss]))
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
      echo "headroom: a device at $level V in the $range range has no margin"
      quit 1
    end
    echo "$range range, input $level V, smallest margin $&worst mV at $worst_device"
    set margins = ( $margins "$&worst" )
  end
end

* figures only once both ranges and levels are complete
foreach margin $margins
  echo "margin_mv = $margin"
end
.endc

.end
