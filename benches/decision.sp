Majtrim decision time: the open-loop amplifier from each rail to mid-supply at 23 uV of overdrive

xbias ibias nbias ncas pcas ptrack vdd 0 bias
xcore inp inn o1 nbias ncas pcas ptrack c5 c4 c3 c2 c1 c0 c5b c4b c3b c2b c1b c0b cmp cmp_b vdd 0 core
xstage2 o1 out nbias fastv fastvb vdd 0 stage2

* code 32 in comparator steering, so the half-step unit feeds fold_a as in the
* trim, and the normal range, each line straight from the supply
Vc5 c5 0 {vdd}
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vc5b c5b 0 0
Vc4b c4b 0 {vdd}
Vc3b c3b 0 {vdd}
Vc2b c2b 0 {vdd}
Vc1b c1b 0 {vdd}
Vc0b c0b 0 {vdd}
Vcmp cmp 0 {vdd}
Vcmp_b cmp_b 0 0
Vfastv fastv 0 0
Vfastvb fastvb 0 {vdd}

* wire loads as at the top
XCP1 inn 0 cparasitic c=30f
XCP2 inp 0 cparasitic c=30f

* supply and bias
Vvdd vdd 0 {vdd}
Ibias vdd ibias 10u

* inp from the bridge, inn on the same source
Vinp source 0 1.7
Rinp source inp 1k
Eservo servo source out middle 1
Vmiddle middle 0 {vdd/2}
Vbalance balanced servo dc 0
Rinn driven inn 1k

* out low, 23 uV up at 10 us, out high, 23 uV down at 5 ms
Vdrive driven balanced dc 0 pwl(0 10m 10u 10m 10.1u {-overdrive} 4.9m {-overdrive} 4.9001m -10m
+ 5m -10m 5.0001m {overdrive})
.param overdrive=23u

* load, and the tester pin through the comparator switch
Cload out 0 10p
Rpin out pin 300
Cpin pin 0 20p

* abstol stays at 1e-12. At 1e-14 Newton could not settle the device currents
* on flat stretches, and ff_hot took 23 minutes where it now takes seconds.
.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-12
.save v(out) v(middle) v(driven) v(source)

.control
* Results live in the const plot, because every analysis opens a new plot.
setplot const
let offset = 0
let half = 0

* The offset is found with a bench servo holding out at vdd/2, because open-loop
* sweeps at this gain left points where the operating point did not converge.
op
let const.offset = v(driven) - v(source)
let const.half = v(middle)
let op_offset_uv = const.offset*1e6
echo "op_offset_uv = $&op_offset_uv"

* At ss_cold that operating point converged only by ngspice's transient
* fallback, 13 uV off the balance, which left one edge with a smaller
* overdrive than the other. A short transient with the servo closed settles it.
tran 1u 100u 0 5u
let servo = v(driven) - v(source)
let const.offset = servo[length(servo) - 1]
setplot const
alter eservo gain = 0
alter vbalance dc = offset

* The transient starts from the dc value, not from the pwl's first point.
alter vdrive dc = 10m
tran 1u 9.9m 0 5u

* A crossing outside its window gives no result and voids the run.
meas tran crossing_up when v(out)=$&half rise=1 from=10u to=4.9m
meas tran crossing_down when v(out)=$&half fall=1 from=5m to=9.9m
let time_up_us = (crossing_up - 10u)*1e6
let time_down_us = (crossing_down - 5m)*1e6
let time_us = time_up_us
if time_down_us > time_up_us
  let time_us = time_down_us
end
let offset_uv = offset*1e6

echo "offset_uv = $&offset_uv"
echo "time_up_us = $&time_up_us"
echo "time_down_us = $&time_down_us"
echo "time_us = $&time_us"
.endc

.end
