Majtrim range change: the output and the switched sections as the fast bit is set and cleared in buffer mode, and at each rail in comparator mode

xdut vdd 0 dvdd ibias inp out out tout atest code5 code4 code3 code2 code1 code0 cmp mon fast majtrim
.include cells/majtrim.sp

* supplies and bias
vsupply vdd 0 {vdd}
vlogic dvdd 0 {dvdd}
ibias vdd ibias 10u

* input through the bridge, 1.4 V and then 2.0 V, and the normal range's load
vsource source 0 1.4
rsource source inp 1k
cload out 0 10p
rtout tout 0 1meg
ratest atest 0 1meg

* Code 32 in buffer mode to 300 us. The first run goes on in comparator mode,
* where code 63 rails the output high and, from 320 us, code 0 low. At tt out
* reaches vdd in 8 us and vss in 13 us.
vcode5 drive5 0 pwl(0 {dvdd} 320u {dvdd} 320.001u 0)
rcode5 drive5 code5 1k
vcodelow drivelow 0 pwl(0 0 300u 0 300.001u {dvdd} 320u {dvdd} 320.001u 0)
rcode4 drivelow code4 1k
rcode3 drivelow code3 1k
rcode2 drivelow code2 1k
rcode1 drivelow code1 1k
rcode0 drivelow code0 1k
vcmp drivecmp 0 pwl(0 0 300u 0 300.001u {dvdd})
rcmp drivecmp cmp 1k
rmon 0 mon 1k

* normal range to 100 us, fast range to 200 us, normal range to 300 us
vfast drivefast 0 pwl(0 0 100u 0 100.001u {dvdd} 200u {dvdd} 200.001u 0)
rfast drivefast fast 1k

* Tolerances of the kick bench, since the settling band is 0.1 mV on 1.4 V and
* more. The step control resolves the glitch from the edge's breakpoint, so the
* 100 ns limit only keeps the long stays sampled. A 20 ns limit read the same
* peaks within 0.01 mV and the same settling within 10 ns at tt, at three times
* the CPU.
.option method=gear reltol=1e-5 vntol=1e-8 abstol=1e-12
.nodeset v(out)=1.4 v(xdut.inn)=1.4

.control
save v(out) v(vdd) v(xdut.o1) v(xdut.fastv) v(xdut.xstage2.g6f) v(xdut.xstage2.s7f)
set settles = ( )
set peaks = ( )
set helds = ( )
set drifts = ( )
foreach level 1.4 2.0
  alter vsource dc = $level
  if $level eq 1.4
    tran 2n 345u 0 100n
  else
    tran 2n 300u 0 100n
  end

  * Each stay's settled values are read over its last microsecond but one, and
  * again 30 us earlier, and the two readings of out must agree.
  let held = 1
  let drift = 0
  foreach stay 1 2 3
    let late_end = $stay*100u - 0.5u
    let late_start = late_end - 1u
    let early_end = late_end - 30u
    let early_start = early_end - 1u
    meas tran out_{$stay} avg v(out) from=$&late_start to=$&late_end
    meas tran early_{$stay} avg v(out) from=$&early_start to=$&early_end
    meas tran g6f_{$stay} avg v(xdut.xstage2.g6f) from=$&late_start to=$&late_end
    meas tran o1_{$stay} avg v(xdut.o1) from=$&late_start to=$&late_end
    meas tran s7f_{$stay} avg v(xdut.xstage2.s7f) from=$&late_start to=$&late_end
    meas tran fastv_{$stay} avg v(xdut.fastv) from=$&late_start to=$&late_end
    let stay_drift = abs(out_{$stay} - early_{$stay})
    if stay_drift > drift
      let drift = stay_drift
    end

    * The range must have changed, or the changes test nothing.
    let bit = ($stay eq 2)
    let fastv_now = fastv_{$stay}
    if abs(fastv_now - bit*v(vdd)[0]) > 0.1
      echo "range_change: fastv sits at $&fastv_now V in stay $stay at $level V"
      quit 1
    end

    * Held off, the added driver's gate sits at vdd and the sink's source at
    * out. Switched on, the gate follows o1 and the source sits at vss some mV
    * off through its switch, while a floating node drifts hundreds of mV away.
    if bit eq 0
      let g6f_error = abs(v(vdd)[0] - g6f_{$stay})
      let s7f_error = abs(s7f_{$stay} - out_{$stay})
      let bound = 5m
    else
      let g6f_error = abs(g6f_{$stay} - o1_{$stay})
      let s7f_error = abs(s7f_{$stay})
      let bound = 50m
    end
    let out_now = out_{$stay}
    echo "input $level V, stay $stay: out $&out_now V, g6f off its place by $&g6f_error V, s7f by $&s7f_error V"
    if g6f_error > bound
      let held = 0
    end
    if s7f_error > bound
      let held = 0
    end
  end

  * Comparator stays, out at vdd and then at vss. Near vss only the NMOS half
  * of the sink's hold passes out, and a source left on its PMOS half stays a
  * threshold or more above it.
  if $level eq 1.4
    foreach high 1 0
      if $high eq 1
        set rail = vdd
      else
        set rail = vss
      end
      let late_end = 344.5u - 25u*$high
      let late_start = late_end - 1u
      meas tran out_rail_{$high} avg v(out) from=$&late_start to=$&late_end
      meas tran g6f_rail_{$high} avg v(xdut.xstage2.g6f) from=$&late_start to=$&late_end
      meas tran s7f_rail_{$high} avg v(xdut.xstage2.s7f) from=$&late_start to=$&late_end
      let out_now = out_rail_{$high}
      let margin = abs($high*v(vdd)[0] - out_now)
      if margin > 0.1*v(vdd)[0]
        echo "range_change: out sits at $&out_now V at the end of the comparator stay at $rail"
        quit 1
      end
      let g6f_error = abs(v(vdd)[0] - g6f_rail_{$high})
      let s7f_error = abs(s7f_rail_{$high} - out_now)
      echo "input $level V, comparator mode at $rail: out $&out_now V, g6f off its place by $&g6f_error V, s7f by $&s7f_error V"
      if g6f_error > 5m
        let held = 0
      end
      if s7f_error > 5m
        let held = 0
      end
    end
  end

  let drift_uv = 1e6*drift
  if drift_uv > 5
    echo "range_change: out still moves by $&drift_uv uV over 30 us at $level V"
    quit 1
  end

  * Each change is watched up to its new stay's readings: settling into 0.1 mV
  * of the new settled value, and the excursion from the old one. Settling ends
  * at the first sample after the last one outside the band, so it reads long
  * by less than one step.
  foreach change 1 2
    let edge = $change*100u
    let window_end = edge + 98u
    if $change eq 1
      let before = out_1
      let settled = out_2
    else
      let before = out_2
      let settled = out_3
    end
    let window = (time gt edge) * (time lt window_end)
    let outside = (abs(v(out) - settled) gt 0.1m) * window
    let last = vecmax(outside*time)
    let settle_us = 0
    if last > 0
      let settle_us = 1e6*(vecmin(time + (time le last)) - edge)
    end
    let peak_mv = 1e3*vecmax(abs(v(out) - before)*window)
    if $change eq 1
      echo "input $level V, into the fast range: within 0.1 mV after $&settle_us us, peak $&peak_mv mV"
    else
      echo "input $level V, into the normal range: within 0.1 mV after $&settle_us us, peak $&peak_mv mV"
    end
    set settles = ( $settles "$&settle_us" )
    set peaks = ( $peaks "$&peak_mv" )
  end
  set helds = ( $helds "$&held" )
  set drifts = ( $drifts "$&drift_uv" )
end

* figures only once both levels are complete
foreach value $settles
  echo "settle_us = $value"
end
foreach value $peaks
  echo "peak_mv = $value"
end
foreach value $drifts
  echo "drift_uv = $value"
end
foreach value $helds
  echo "held_ok = $value"
end
.endc

.end
