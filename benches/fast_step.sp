Majtrim fast range settling: a 1.4 to 2.0 V input step and back into 20 pF

xdut vdd 0 dvdd ibias inp out out tout atest code5 code4 code3 code2 code1 code0 cmp mon fast majtrim
.include cells/majtrim.sp

* supplies and bias
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias vdd ibias 10u

* up at 0.5 us and down at 4.5 us, 10 ns edges
Vsource source 0 pwl(0 1.4 0.5u 1.4 0.51u 2.0 4.5u 2.0 4.51u 1.4)
Rsource source inp 1k
Cload out 0 20p
Rtout tout 0 10meg
Ratest atest 0 10meg

* register drivers, code 32 in buffer mode, fast range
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
Vfast drivefast 0 {dvdd}
Rfast drivefast fast 1k

* the small-step bench's method and step limit
.option reltol=1e-4 vntol=1e-8 method=gear

.nodeset v(out)=1.4 v(xdut.inn)=1.4
.save v(out)

.control
set wr_singlescale
set wr_vecnames
tran 1n 8.5u 0 2n
wrdata fast_step.txt v(out)
.endc

.end
