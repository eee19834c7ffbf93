testnet block bench: switch resistance, break-before-make gap, bridge disturbance

Xdut sense inp inn out tout nbias ptrack atest cmp cmp_b mon mon_b vdd 0 testnet

* supply, and the bias cell on a supply of its own for nbias and ptrack
Vdd vdd 0 {vdd}
Vbias_supply bias_supply 0 {vdd}
Ibias bias_supply ibias 10u
xbias ibias nbias ncas pcas ptrack bias_supply 0 bias

* bridge source and the other input of the pair
Vinp inp_source 0 dc 1.7
Rinp inp_source inp 1k
Cinp inp 0 0.5p

* pair gate at inn, probe current for the on-resistance
Cinn inn 0 0.5p
Iprobe 0 inn dc 0

* amplifier output, sense wired at the load
* out stays at inp through each entry into comparator mode and goes to a rail 1 us
* later, as the opened loop would. It is still at that rail when the mode is left.
* fb closes on a ramp of several microseconds, so the cycles are 12 us apart.
Vout out_source 0 dc 1.7 pwl(0 1.7 3u 1.7 3.001u {vdd} 6u {vdd} 6.001u 1.7
+ 15u 1.7 15.001u 0 18u 0 18.001u 1.7)
Rout out_source out 1k
Rsense out sense 0.1

* tester pins
Ctout tout 0 20p
Rtout tout 0 1Meg
Catest atest 0 20p
Ratest atest 0 1Meg

* mode from the level shifters, rising edges 10 ns late as from a ratioed shifter
Vcmp cmp_source 0 dc 0 pwl(0 0 2.010u 0 2.011u {vdd} 5u {vdd} 5.001u 0
+ 14.010u 0 14.011u {vdd} 17u {vdd} 17.001u 0)
Rcmp cmp_source cmp 1k
Vcmp_b cmp_b_source 0 dc {vdd} pwl(0 {vdd} 2u {vdd} 2.001u 0 5.010u 0 5.011u {vdd}
+ 14u {vdd} 14.001u 0 17.010u 0 17.011u {vdd})
Rcmp_b cmp_b_source cmp_b 1k
* The monitor's replica charges the pin's 20 pF in about 2 us, so monitor mode lasts 8 us.
Vmon mon_source 0 dc 0 pwl(0 0 26.010u 0 26.011u {vdd} 34u {vdd} 34.001u 0)
Rmon mon_source mon 1k
Vmon_b mon_b_source 0 dc {vdd} pwl(0 {vdd} 26u {vdd} 26.001u 0 34.010u 0 34.011u {vdd})
Rmon_b mon_b_source mon_b 1k

.option method=gear reltol=1e-4

.control
setplot const
let ron_max = 0
op
set supply = "$&v(vdd)"

* on-resistance at 1.4 and 2.0 V, the 100 uA probe lifts each source by 0.1 V
alter iprobe dc=100u
foreach level 1.3 1.9
  alter vinp dc=$level
  alter vout dc=$level
  alter vcmp dc=0
  alter vcmp_b dc=$supply
  op
  let ron_fb = (v(inn) - v(sense)) / 100u
  echo "ron_fb_ohm = $&ron_fb"
  let const.ron_max = (ron_fb gt ron_max) * ron_fb + (ron_fb le ron_max) * ron_max
  alter vcmp dc=$supply
  alter vcmp_b dc=0
  op
  let ron_short = (v(inn) - v(inp)) / 100u
  echo "ron_short_ohm = $&ron_short"
  let const.ron_max = (ron_short gt ron_max) * ron_short + (ron_short le ron_max) * ron_max
end
echo "ron_max_ohm = $&const.ron_max"
alter iprobe dc=0
alter vinp dc=1.7
alter vout dc=1.7
alter vcmp dc=0
alter vcmp_b dc=$supply

save v(inp) v(inn) v(out) v(tout) v(atest) v(nbias) i(vinp) i(vdd)
+ v(xdut.fb_on) v(xdut.fb_on_b) v(xdut.short_on) v(xdut.short_on_b)
tran 1n 36u 0 5n

* gates off at 10% (n) and 90% (p) of the supply, on once they leave those levels
let low = 0.1 * $supply
let high = 0.9 * $supply
let gap_min = 1e6
foreach edge 2u 14u
  meas tran fb_n_off when v(xdut.fb_on)=$&low fall=1 td=$edge
  meas tran fb_p_off when v(xdut.fb_on_b)=$&high rise=1 td=$edge
  meas tran short_n_on when v(xdut.short_on)=$&low rise=1 td=$edge
  meas tran short_p_on when v(xdut.short_on_b)=$&high fall=1 td=$edge
  let off = (fb_n_off gt fb_p_off) * fb_n_off + (fb_n_off le fb_p_off) * fb_p_off
  let on = (short_n_on lt short_p_on) * short_n_on + (short_n_on ge short_p_on) * short_p_on
  let gap_ns = 1e9 * (on - off)
  echo "gap_entry_ns = $&gap_ns"
  let gap_min = (gap_ns lt gap_min) * gap_ns + (gap_ns ge gap_min) * gap_min
end
foreach edge 5u 17u
  meas tran short_n_off when v(xdut.short_on)=$&low fall=1 td=$edge
  meas tran short_p_off when v(xdut.short_on_b)=$&high rise=1 td=$edge
  meas tran fb_n_on when v(xdut.fb_on)=$&low rise=1 td=$edge
  meas tran fb_p_on when v(xdut.fb_on_b)=$&high fall=1 td=$edge
  let off = (short_n_off gt short_p_off) * short_n_off + (short_n_off le short_p_off) * short_p_off
  let on = (fb_n_on lt fb_p_on) * fb_n_on + (fb_n_on ge fb_p_on) * fb_p_on
  let gap_ns = 1e9 * (on - off)
  echo "gap_exit_ns = $&gap_ns"
  let gap_min = (gap_ns lt gap_min) * gap_ns + (gap_ns ge gap_min) * gap_min
end
echo "gap_min_ns = $&gap_min"

* bridge disturbance over every switch
meas tran inp_current_max max i(vinp) from=1u to=36u
meas tran inp_current_min min i(vinp) from=1u to=36u
meas tran inp_max max v(inp) from=1u to=36u
meas tran inp_min min v(inp) from=1u to=36u
let inp_peak_ua = 1e6 * ((abs(inp_current_max) gt abs(inp_current_min)) * abs(inp_current_max) + (abs(inp_current_max) le abs(inp_current_min)) * abs(inp_current_min))
let inp_step_mv = 1e3 * ((inp_max - 1.7 gt 1.7 - inp_min) * (inp_max - 1.7) + (inp_max - 1.7 le 1.7 - inp_min) * (1.7 - inp_min))
echo "inp_peak_ua = $&inp_peak_ua"
echo "inp_step_mv = $&inp_step_mv"

* tester pins
meas tran tout_high find v(tout) at=4.9u
meas tran tout_low find v(tout) at=16.9u
let tout_ok = (tout_high gt high) * (tout_low lt low)
echo "tout_ok = $&tout_ok"
meas tran atest_level find v(atest) at=33.9u
meas tran nbias_level find v(nbias) at=33.9u
let atest_error_mv = 1e3 * abs(atest_level - nbias_level)
echo "atest_error_mv = $&atest_error_mv"

* static current in buffer and comparator mode, the monitor's 10 uA replica included
meas tran idd_buffer avg i(vdd) from=1u to=1.9u
meas tran idd_comparator avg i(vdd) from=4u to=4.9u
let idd_static_na = 1e9 * ((abs(idd_buffer) gt abs(idd_comparator)) * abs(idd_buffer) + (abs(idd_buffer) le abs(idd_comparator)) * abs(idd_comparator))
echo "idd_static_na = $&idd_static_na"
.endc

.end
