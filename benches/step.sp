Majtrim step: small-step overshoot at both ends of the input range, and a 1.4 to 2.0 V step and back

xdut vdd 0 dvdd ibias inp out out tout atest code5 code4 code3 code2 code1 code0 cmp mon fast majtrim
.include cells/majtrim.sp

* supplies and bias
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias vdd ibias 10u

* 10 mV up at 0.5 us and down at 3 us, on a base of 1.4 V and then 2.0 V
Vbase base 0 1.4
Vstep source base pwl(0 0 0.5u 0 0.51u 10m 3u 10m 3.01u 0)
Rsource source inp 1k
Cload out 0 10p
Rtout tout 0 10meg
Ratest atest 0 10meg

* register drivers, code 32 in buffer mode
Vcode5 drive5 0 {dvdd}
Rcode5 drive5 code5 1k
Vcode4 drive4 0 0
Rcode4 drive4 code4 1k
Vcode3 drive3 0 0
Rcode3 drive3 code3 1k
Vcode2 drive2 0 0
Rcode2 drive2 code2 1k
Vcode1 drive1 0 0
Rcode1 drive1 code1 1k
Vcode0 drive0 0 0
Rcode0 drive0 code0 1k
Vcmp drivecmp 0 0
Rcmp drivecmp cmp 1k
Vmon drivemon 0 0
Rmon drivemon mon 1k
Vfast drivefast 0 0
Rfast drivefast fast 1k

* Gear overstates the ringing at coarse steps (0.4 points of overshoot
* at 5 ns, 0.06 at 2 ns), so the step is held to 2 ns. At reltol 1e-5 the
* operating point fell back to a transient start at tt and ss_cold, and
* reltol 1e-4 reads the same overshoot at ff_hot (7.498 against 7.497%).
.option reltol=1e-4 vntol=1e-8 method=gear

* From ground, Newton failed, so it starts at the input level.
.nodeset v(out)=1.4 v(xdut.inn)=1.4
.save v(out)

.control
set wr_singlescale
set wr_vecnames
tran 1n 5.5u 0 2n
wrdata step_low.txt v(out)
alter vbase dc = 2.0
tran 1n 5.5u 0 2n
wrdata step_high.txt v(out)

* Large step on the same edges. Its undershoot read 205.5 mV at a 5 ns step
* limit and 206.1 mV at 2 ns (tt), so it takes 5 ns at 60% of the CPU.
alter vbase dc = 1.4
alter @vstep[pwl] = [ 0 0 0.5u 0 0.51u 0.6 3u 0.6 3.01u 0 ]
tran 1n 5.5u 0 5n
wrdata large_step.txt v(out)
.endc

.end
