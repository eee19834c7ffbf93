Majtrim follow: output against input after full-range steps

xdut vdd 0 dvdd ibias inp out out tout atest code5 code4 code3 code2 code1 code0 cmp mon fast majtrim
.include cells/majtrim.sp

* supplies and bias
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias vdd ibias 10u

* input steps 1.4 V to 2.0 V and back, 10 us to settle each
Vsource source 0 pwl(0 1.4 1u 1.4 1.01u 2.0 11u 2.0 11.01u 1.4)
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

* The error is a fraction of a millivolt on 2 V, so the tolerances are tight.
.option reltol=1e-4 vntol=1e-7 method=gear
.save v(out) v(inp)

.control
tran 10n 21u
set wr_singlescale
set wr_vecnames
wrdata follow_wave.txt v(out) v(inp)
.endc

.end
