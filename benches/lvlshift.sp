lvlshift block bench: hold without dvdd, release, delay and follow

Xdut code5 code4 code3 code2 code1 code0 cmp mon fast c5 c4 c3 c2 c1 c0
+ c5b c4b c3b c2b c1b c0b cmpv cmpvb monv monvb fastv fastvb dvdd vdd 0 lvlshift

* vdd first, dvdd held off for 200 us, then up and down again
Vdd vdd 0 pwl(0 0 10u {vdd})
Vdvdd dvdd 0 pwl(0 0 210u 0 310u {dvdd} 360u {dvdd} 460u 0)

* register outputs on dvdd: reset value, the other code, reset, the other code through the fall
Vhigh high_source 0 pwl(0 0 210u 0 310u {dvdd} 330u {dvdd} 330.001u 0 340u 0 340.001u {dvdd}
+ 350u {dvdd} 350.001u 0)
Vlow low_source 0 pwl(0 0 330u 0 330.001u {dvdd} 340u {dvdd} 340.001u 0 350u 0 350.001u {dvdd}
+ 360u {dvdd} 460u 0)
Rcode5 high_source code5 1k
Rcode4 low_source code4 1k
Rcode3 low_source code3 1k
Rcode2 low_source code2 1k
Rcode1 low_source code1 1k
Rcode0 low_source code0 1k
Rcmp low_source cmp 1k
Rmon low_source mon 1k
Rfast low_source fast 1k

* DAC switch gates, testnet inputs and the fast range's switch gates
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
Cfastv fastv 0 0.2p
Cfastvb fastvb 0 0.2p

.option method=gear reltol=1e-4

.control
save v(vdd) v(dvdd) v(xdut.hold) i(vdd) i(vdvdd) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(cmp) v(mon) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(c5b) v(c4b) v(c3b) v(c2b) v(c1b) v(c0b)
+ v(fast) v(cmpv) v(cmpvb) v(monv) v(monvb) v(fastv) v(fastvb)
tran 1n 500u 0 200n

meas tran supply find v(vdd) at=300u
meas tran logic find v(dvdd) at=320u
let low = 0.1 * supply
let top = 0.9 * supply
let middle = 0.5 * supply
let logic_middle = 0.5 * logic

* hold without dvdd: every output at its reset rail from 10 us to 210 us
let hold_ok = 1
foreach out c5 c4b c3b c2b c1b c0b cmpvb monvb fastvb
  meas tran lowest min v($out) from=10u to=210u
  let hold_ok = hold_ok * (lowest gt top)
end
foreach out c5b c4 c3 c2 c1 c0 cmpv monv fastv
  meas tran highest max v($out) from=10u to=210u
  let hold_ok = hold_ok * (highest lt low)
end

* dvdd at which the hold lets go and comes back
meas tran release_v find v(dvdd) when v(xdut.hold)=$&middle fall=1 td=210u
meas tran return_v find v(dvdd) when v(xdut.hold)=$&middle rise=1 td=360u

* delay from the code pin to both outputs, both edges
let delay_max = 0
foreach edge 329u 339u
  foreach bit 5 4 3 2 1 0
    meas tran delay trig v(code$bit) val=$&logic_middle cross=1 td=$edge targ v(c$bit) val=$&middle cross=1 td=$edge
    let delay_max = (delay gt delay_max) * delay + (delay le delay_max) * delay_max
    meas tran delay trig v(code$bit) val=$&logic_middle cross=1 td=$edge targ v(c{$bit}b) val=$&middle cross=1 td=$edge
    let delay_max = (delay gt delay_max) * delay + (delay le delay_max) * delay_max
  end
  foreach mode cmp mon fast
    meas tran delay trig v($mode) val=$&logic_middle cross=1 td=$edge targ v({$mode}v) val=$&middle cross=1 td=$edge
    let delay_max = (delay gt delay_max) * delay + (delay le delay_max) * delay_max
    meas tran delay trig v($mode) val=$&logic_middle cross=1 td=$edge targ v({$mode}vb) val=$&middle cross=1 td=$edge
    let delay_max = (delay gt delay_max) * delay + (delay le delay_max) * delay_max
  end
end
let delay_max_ns = delay_max * 1e9
echo "delay_max_ns = $&delay_max_ns"

* follow: the other code at 339 us, reset at 349 us, the other code at 359 us
let follow_ok = 1
foreach at 339u 359u
  foreach out c5b c4 c3 c2 c1 c0 cmpv monv fastv
    meas tran level find v($out) at=$at
    let follow_ok = follow_ok * (level gt top)
  end
  foreach out c5 c4b c3b c2b c1b c0b cmpvb monvb fastvb
    meas tran level find v($out) at=$at
    let follow_ok = follow_ok * (level lt low)
  end
end
foreach out c5 c4b c3b c2b c1b c0b cmpvb monvb fastvb
  meas tran level find v($out) at=349u
  let follow_ok = follow_ok * (level gt top)
end
foreach out c5b c4 c3 c2 c1 c0 cmpv monv fastv
  meas tran level find v($out) at=349u
  let follow_ok = follow_ok * (level lt low)
end
echo "follow_ok = $&follow_ok"

* back at reset once dvdd has gone again
let return_ok = 1
foreach out c5 c4b c3b c2b c1b c0b cmpvb monvb fastvb
  meas tran level find v($out) at=500u
  let return_ok = return_ok * (level gt top)
end
foreach out c5b c4 c3 c2 c1 c0 cmpv monv fastv
  meas tran level find v($out) at=500u
  let return_ok = return_ok * (level lt low)
end
echo "return_ok = $&return_ok"

* the hold row: dvdd absent at the start and after it leaves
let hold_ok = hold_ok * return_ok
echo "hold_ok = $&hold_ok"

* static current from both supplies, dvdd absent and dvdd up
meas tran vdd_absent avg i(vdd) from=100u to=200u
meas tran dvdd_absent avg i(vdvdd) from=100u to=200u
meas tran vdd_up avg i(vdd) from=320u to=329u
meas tran dvdd_up avg i(vdvdd) from=320u to=329u
let idd_absent_ua = 1e6 * (abs(vdd_absent) + abs(dvdd_absent))
let idd_up_ua = 1e6 * (abs(vdd_up) + abs(dvdd_up))
echo "idd_absent_ua = $&idd_absent_ua"
echo "idd_up_ua = $&idd_up_ua"
let idd_static_ua = (idd_absent_ua gt idd_up_ua) * idd_absent_ua + (idd_absent_ua le idd_up_ua) * idd_up_ua
echo "idd_static_ua = $&idd_static_ua"
.endc

.end
