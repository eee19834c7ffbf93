lvlshift block bench: hold without dvdd, release, delay and follow

Xdut code5 code4 code3 code2 code1 code0 cmp mon fast c5 c4 c3 c2 c1 c0
+ c5b c4b c3b c2b c1b c0b cmpv cmpvb monv monvb fastv fastvb dvdd vdd 0 lvlshift

* vdd first, dvdd held off for 200 us, then up and down again
Vdd vdd 0 pwl(0 0 10u {vdd})
Vdvdd dvdd 0 pwl(0 0 210u 0 310u {dvdd} 420u {dvdd} 520u 0)

* Register outputs on dvdd. Each pin has its own pattern over the words below,
* so a swap between any two shifters' inputs leaves some output off its pin.
* The last word is held while dvdd falls, and every bit differs there from reset.
*
*   from   word        code5..0  cmp mon fast
*   310 u  reset       100000    0   0   0
*   330 u  inverse     011111    1   1   1
*   340 u  reset       100000    0   0   0
*   350 u  split 1     100010    1   1   1
*   360 u  split 2     000101    0   1   1
*   370 u  trimmed     010110    0   0   1
*   390 u  complement  101001    1   1   0
*   410 u  inverse     011111    1   1   1
Vcode5 code5_source 0 pwl(0 0 210u 0 310u {dvdd} 330u {dvdd} 330.001u 0 340u 0 340.001u {dvdd}
+ 360u {dvdd} 360.001u 0 390u 0 390.001u {dvdd} 410u {dvdd} 410.001u 0 420u 0 520u 0)
Vcode4 code4_source 0 pwl(0 0 210u 0 310u 0 330u 0 330.001u {dvdd} 340u {dvdd} 340.001u 0
+ 370u 0 370.001u {dvdd} 390u {dvdd} 390.001u 0 410u 0 410.001u {dvdd} 420u {dvdd} 520u 0)
Vcode3 code3_source 0 pwl(0 0 210u 0 310u 0 330u 0 330.001u {dvdd} 340u {dvdd} 340.001u 0
+ 390u 0 390.001u {dvdd} 420u {dvdd} 520u 0)
Vcode2 code2_source 0 pwl(0 0 210u 0 310u 0 330u 0 330.001u {dvdd} 340u {dvdd} 340.001u 0
+ 360u 0 360.001u {dvdd} 390u {dvdd} 390.001u 0 410u 0 410.001u {dvdd} 420u {dvdd} 520u 0)
Vcode1 code1_source 0 pwl(0 0 210u 0 310u 0 330u 0 330.001u {dvdd} 340u {dvdd} 340.001u 0
+ 350u 0 350.001u {dvdd} 360u {dvdd} 360.001u 0 370u 0 370.001u {dvdd} 390u {dvdd} 390.001u 0
+ 410u 0 410.001u {dvdd} 420u {dvdd} 520u 0)
Vcode0 code0_source 0 pwl(0 0 210u 0 310u 0 330u 0 330.001u {dvdd} 340u {dvdd} 340.001u 0
+ 360u 0 360.001u {dvdd} 370u {dvdd} 370.001u 0 390u 0 390.001u {dvdd} 420u {dvdd} 520u 0)
Vcmp cmp_source 0 pwl(0 0 210u 0 310u 0 330u 0 330.001u {dvdd} 340u {dvdd} 340.001u 0
+ 350u 0 350.001u {dvdd} 360u {dvdd} 360.001u 0 390u 0 390.001u {dvdd} 420u {dvdd} 520u 0)
Vmon mon_source 0 pwl(0 0 210u 0 310u 0 330u 0 330.001u {dvdd} 340u {dvdd} 340.001u 0
+ 350u 0 350.001u {dvdd} 370u {dvdd} 370.001u 0 390u 0 390.001u {dvdd} 420u {dvdd} 520u 0)
Vfast fast_source 0 pwl(0 0 210u 0 310u 0 330u 0 330.001u {dvdd} 340u {dvdd} 340.001u 0
+ 350u 0 350.001u {dvdd} 390u {dvdd} 390.001u 0 410u 0 410.001u {dvdd} 420u {dvdd} 520u 0)
Rcode5 code5_source code5 1k
Rcode4 code4_source code4 1k
Rcode3 code3_source code3 1k
Rcode2 code2_source code2 1k
Rcode1 code1_source code1 1k
Rcode0 code0_source code0 1k
Rcmp cmp_source cmp 1k
Rmon mon_source mon 1k
Rfast fast_source fast 1k

* DAC switch gates and testnet inputs
C5 c5 0 0.2p
C4 c4 0 0.2p
C3 c3 0 0.2p
C2 c2 0 0.2p
C1 c1 0 0.2p
C0 c0 0 0.2p
C5b c5b 0 0.2p
C4b c4b 0 0.2p
C3b c3b 0 0.2p
C2b c2b 0 0.2p
C1b c1b 0 0.2p
C0b c0b 0 0.2p
Ccmpv cmpv 0 0.2p
Ccmpvb cmpvb 0 0.2p
Cmonv monv 0 0.2p
Cmonvb monvb 0 0.2p

* Stage 2's fast range switch gates: the sink's source switch, the NMOS halves
* of the gate switches and the pull-up on fastv, the PMOS halves on fastvb
Cfastv fastv 0 0.2p
Cfastvb fastvb 0 0.15p

.option method=gear reltol=1e-4

.control
save v(vdd) v(dvdd) v(xdut.hold) i(vdd) i(vdvdd) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(cmp) v(mon) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(c5b) v(c4b) v(c3b) v(c2b) v(c1b) v(c0b)
+ v(fast) v(cmpv) v(cmpvb) v(monv) v(monvb) v(fastv) v(fastvb)
tran 1n 560u 0 200n

meas tran supply find v(vdd) at=300u
meas tran logic find v(dvdd) at=320u
let low = 0.1 * supply
let top = 0.9 * supply
let middle = 0.5 * supply
let logic_middle = 0.5 * logic

* Hold without dvdd: every output at its reset rail from 10 us to 210 us. The
* fast range's outputs follow vdd's 10 us ramp over their own ramp time, about
* 6 us at ss_hot, so they are judged from 25 us.
let hold_ok = 1
foreach out c5 c4b c3b c2b c1b c0b cmpvb monvb
  meas tran lowest min v($out) from=10u to=210u
  let hold_ok = hold_ok * (lowest gt top)
end
foreach out c5b c4 c3 c2 c1 c0 cmpv monv
  meas tran highest max v($out) from=10u to=210u
  let hold_ok = hold_ok * (highest lt low)
end
meas tran lowest min v(fastvb) from=25u to=210u
let hold_ok = hold_ok * (lowest gt top)
meas tran highest max v(fastv) from=25u to=210u
let hold_ok = hold_ok * (highest lt low)

* dvdd at which the hold lets go and comes back
meas tran release_v find v(dvdd) when v(xdut.hold)=$&middle fall=1 td=210u
meas tran return_v find v(dvdd) when v(xdut.hold)=$&middle rise=1 td=420u

* Delay from each pin that changes to both of its outputs. An output that did
* not change is left to the follow check, where it fails.
let delay_max = 0
foreach edge 330u 340u 350u 360u 370u 390u 410u
  let before = $edge - 0.5u
  let after = $edge + 9u
  foreach bit 5 4 3 2 1 0
    meas tran pin_before find v(code$bit) at=$&before
    meas tran pin_after find v(code$bit) at=$&after
    meas tran out_before find v(c$bit) at=$&before
    meas tran out_after find v(c$bit) at=$&after
    if ((pin_before gt logic_middle) ne (pin_after gt logic_middle)) and ((out_before gt middle) ne (out_after gt middle))
      meas tran delay trig v(code$bit) val=$&logic_middle cross=1 td=$edge targ v(c$bit) val=$&middle cross=1 td=$edge
      let delay_max = (delay gt delay_max) * delay + (delay le delay_max) * delay_max
      meas tran delay trig v(code$bit) val=$&logic_middle cross=1 td=$edge targ v(c{$bit}b) val=$&middle cross=1 td=$edge
      let delay_max = (delay gt delay_max) * delay + (delay le delay_max) * delay_max
    end
  end
  foreach mode cmp mon
    meas tran pin_before find v($mode) at=$&before
    meas tran pin_after find v($mode) at=$&after
    meas tran out_before find v({$mode}v) at=$&before
    meas tran out_after find v({$mode}v) at=$&after
    if ((pin_before gt logic_middle) ne (pin_after gt logic_middle)) and ((out_before gt middle) ne (out_after gt middle))
      meas tran delay trig v($mode) val=$&logic_middle cross=1 td=$edge targ v({$mode}v) val=$&middle cross=1 td=$edge
      let delay_max = (delay gt delay_max) * delay + (delay le delay_max) * delay_max
      meas tran delay trig v($mode) val=$&logic_middle cross=1 td=$edge targ v({$mode}vb) val=$&middle cross=1 td=$edge
      let delay_max = (delay gt delay_max) * delay + (delay le delay_max) * delay_max
    end
  end
end
let delay_max_ns = delay_max * 1e9
echo "delay_max_ns = $&delay_max_ns"

* Fast range ramps at each change of fast: 10 to 90% of both outputs, the time
* from the pin to each output's mid-supply crossing, the skew between the two
* crossings, and the level at which the two ramps cross.
let ramp_min = 1
let ramp_max = 0
let fast_delay_max = 0
let skew_max = 0
let cross_error_max = 0
foreach edge 330u 350u 410u
  meas tran ramp trig v(fastv) val=$&low rise=1 td=$edge targ v(fastv) val=$&top rise=1 td=$edge
  let ramp_min = (ramp lt ramp_min) * ramp + (ramp ge ramp_min) * ramp_min
  let ramp_max = (ramp gt ramp_max) * ramp + (ramp le ramp_max) * ramp_max
  meas tran ramp trig v(fastvb) val=$&top fall=1 td=$edge targ v(fastvb) val=$&low fall=1 td=$edge
  let ramp_min = (ramp lt ramp_min) * ramp + (ramp ge ramp_min) * ramp_min
  let ramp_max = (ramp gt ramp_max) * ramp + (ramp le ramp_max) * ramp_max
  meas tran middle_v trig v(fast) val=$&logic_middle cross=1 td=$edge targ v(fastv) val=$&middle rise=1 td=$edge
  meas tran middle_vb trig v(fast) val=$&logic_middle cross=1 td=$edge targ v(fastvb) val=$&middle fall=1 td=$edge
  meas tran meeting find v(fastv) when v(fastv)=v(fastvb) cross=1 td=$edge
  let fast_delay_max = (middle_v gt fast_delay_max) * middle_v + (middle_v le fast_delay_max) * fast_delay_max
  let fast_delay_max = (middle_vb gt fast_delay_max) * middle_vb + (middle_vb le fast_delay_max) * fast_delay_max
  let skew = abs(middle_v - middle_vb)
  let skew_max = (skew gt skew_max) * skew + (skew le skew_max) * skew_max
  let cross_error = abs(meeting - middle)
  let cross_error_max = (cross_error gt cross_error_max) * cross_error + (cross_error le cross_error_max) * cross_error_max
end
foreach edge 340u 390u
  meas tran ramp trig v(fastv) val=$&top fall=1 td=$edge targ v(fastv) val=$&low fall=1 td=$edge
  let ramp_min = (ramp lt ramp_min) * ramp + (ramp ge ramp_min) * ramp_min
  let ramp_max = (ramp gt ramp_max) * ramp + (ramp le ramp_max) * ramp_max
  meas tran ramp trig v(fastvb) val=$&low rise=1 td=$edge targ v(fastvb) val=$&top rise=1 td=$edge
  let ramp_min = (ramp lt ramp_min) * ramp + (ramp ge ramp_min) * ramp_min
  let ramp_max = (ramp gt ramp_max) * ramp + (ramp le ramp_max) * ramp_max
  meas tran middle_v trig v(fast) val=$&logic_middle cross=1 td=$edge targ v(fastv) val=$&middle fall=1 td=$edge
  meas tran middle_vb trig v(fast) val=$&logic_middle cross=1 td=$edge targ v(fastvb) val=$&middle rise=1 td=$edge
  meas tran meeting find v(fastv) when v(fastv)=v(fastvb) cross=1 td=$edge
  let fast_delay_max = (middle_v gt fast_delay_max) * middle_v + (middle_v le fast_delay_max) * fast_delay_max
  let fast_delay_max = (middle_vb gt fast_delay_max) * middle_vb + (middle_vb le fast_delay_max) * fast_delay_max
  let skew = abs(middle_v - middle_vb)
  let skew_max = (skew gt skew_max) * skew + (skew le skew_max) * skew_max
  let cross_error = abs(meeting - middle)
  let cross_error_max = (cross_error gt cross_error_max) * cross_error + (cross_error le cross_error_max) * cross_error_max
end
let fast_ramp_min_us = ramp_min * 1e6
let fast_ramp_max_us = ramp_max * 1e6
let fast_delay_us = fast_delay_max * 1e6
let fast_skew_ns = skew_max * 1e9
let fast_meeting_error_mv = cross_error_max * 1e3
echo "fast_ramp_min_us = $&fast_ramp_min_us"
echo "fast_ramp_max_us = $&fast_ramp_max_us"
echo "fast_delay_us = $&fast_delay_us"
echo "fast_skew_ns = $&fast_skew_ns"
echo "fast_meeting_error_mv = $&fast_meeting_error_mv"

* Follow: every output on its own pin's side at the end of each word, and the
* fast range's outputs also 8 us after each word begins, which bounds their ramp.
let follow_ok = 1
foreach at 329u 339u 349u 359u 369u 389u 409u 419u
  foreach bit 5 4 3 2 1 0
    meas tran pin find v(code$bit) at=$at
    meas tran level find v(c$bit) at=$at
    meas tran level_b find v(c{$bit}b) at=$at
    let high = (level gt top) * (level_b lt low)
    let cleared = (level lt low) * (level_b gt top)
    let follow_ok = follow_ok * ((pin gt logic_middle) * high + (pin le logic_middle) * cleared)
  end
  foreach mode cmp mon fast
    meas tran pin find v($mode) at=$at
    meas tran level find v({$mode}v) at=$at
    meas tran level_b find v({$mode}vb) at=$at
    let high = (level gt top) * (level_b lt low)
    let cleared = (level lt low) * (level_b gt top)
    let follow_ok = follow_ok * ((pin gt logic_middle) * high + (pin le logic_middle) * cleared)
  end
end
foreach at 338u 348u 358u 368u 378u 398u 418u
  meas tran pin find v(fast) at=$at
  meas tran level find v(fastv) at=$at
  meas tran level_b find v(fastvb) at=$at
  let high = (level gt top) * (level_b lt low)
  let cleared = (level lt low) * (level_b gt top)
  let follow_ok = follow_ok * ((pin gt logic_middle) * high + (pin le logic_middle) * cleared)
end
echo "follow_ok = $&follow_ok"

* back at reset once dvdd has gone again
let return_ok = 1
foreach out c5 c4b c3b c2b c1b c0b cmpvb monvb fastvb
  meas tran level find v($out) at=560u
  let return_ok = return_ok * (level gt top)
end
foreach out c5b c4 c3 c2 c1 c0 cmpv monv fastv
  meas tran level find v($out) at=560u
  let return_ok = return_ok * (level lt low)
end
echo "return_ok = $&return_ok"

* the hold row: dvdd absent at the start and after it leaves
let hold_ok = hold_ok * return_ok
echo "hold_ok = $&hold_ok"

* Static current from both supplies with dvdd absent, and with dvdd up in the
* reset word, in a trimmed part's word and in its complement. In the reset word
* each hold device pulls a node that its input already pulls low, so a leaking
* hold line draws current only in the other words.
meas tran vdd_absent avg i(vdd) from=100u to=200u
meas tran dvdd_absent avg i(vdvdd) from=100u to=200u
let idd_absent_ua = 1e6 * (abs(vdd_absent) + abs(dvdd_absent))
echo "idd_absent_ua = $&idd_absent_ua"
let idd_static_ua = idd_absent_ua
meas tran vdd_up avg i(vdd) from=320u to=329u
meas tran dvdd_up avg i(vdvdd) from=320u to=329u
let idd_reset_ua = 1e6 * (abs(vdd_up) + abs(dvdd_up))
meas tran vdd_up avg i(vdd) from=380u to=389.9u
meas tran dvdd_up avg i(vdvdd) from=380u to=389.9u
let idd_trimmed_ua = 1e6 * (abs(vdd_up) + abs(dvdd_up))
meas tran vdd_up avg i(vdd) from=400u to=409.9u
meas tran dvdd_up avg i(vdvdd) from=400u to=409.9u
let idd_complement_ua = 1e6 * (abs(vdd_up) + abs(dvdd_up))
echo "idd_reset_ua = $&idd_reset_ua"
echo "idd_trimmed_ua = $&idd_trimmed_ua"
echo "idd_complement_ua = $&idd_complement_ua"
foreach figure idd_reset_ua idd_trimmed_ua idd_complement_ua
  let idd_static_ua = ($figure gt idd_static_ua) * $figure + ($figure le idd_static_ua) * idd_static_ua
end
echo "idd_static_ua = $&idd_static_ua"
.endc

.end
