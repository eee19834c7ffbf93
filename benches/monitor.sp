Majtrim bias monitor: supply current and atest reading with the tester's load on atest

xdut vdd 0 dvdd ibias inp out out tout atest code5 code4 code3 code2 code1 code0 cmp mon fast majtrim
.include cells/majtrim.sp

* supplies and bias
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias vdd ibias 10u

* bridge, load and the tester's pins
Vsource source 0 1.7
Rsource source inp 1k
Cload out 0 10p
Ctout tout 0 20p
Rtout tout 0 1Meg
Catest atest 0 20p
Ratest atest 0 1Meg

* code 32, buffer mode, then monitor mode from 20 us
Vcode5 drive5 0 {dvdd}
Rcode5 drive5 code5 1k
Rcode4 0 code4 1k
Rcode3 0 code3 1k
Rcode2 0 code2 1k
Rcode1 0 code1 1k
Rcode0 0 code0 1k
Rcmp 0 cmp 1k
Vmon drivemon 0 pwl(0 0 20u 0 20.001u {dvdd})
Rmon drivemon mon 1k
Rfast 0 fast 1k

.option method=gear reltol=1e-4
.nodeset v(out)=1.7 v(xdut.inn)=1.7

.control
save i(vvdd) v(atest) v(xdut.nbias)
tran 10n 40u 0 20n

* buffer mode leaves nbias unloaded
meas tran idd_buffer avg i(vvdd) from=10u to=19.9u
meas tran nbias_buffer avg v(xdut.nbias) from=10u to=19.9u
meas tran idd_monitor avg i(vvdd) from=30u to=39.9u
meas tran atest_monitor avg v(atest) from=30u to=39.9u
meas tran nbias_monitor avg v(xdut.nbias) from=30u to=39.9u

let idd_change_pct = 100 * abs(idd_monitor - idd_buffer) / abs(idd_buffer)
let atest_error_pct = 100 * abs(atest_monitor - nbias_buffer) / nbias_buffer
let nbias_shift_mv = 1e3 * abs(nbias_monitor - nbias_buffer)
let idd_buffer_ua = -1e6 * idd_buffer
echo "idd_buffer_ua = $&idd_buffer_ua"
echo "nbias_shift_mv = $&nbias_shift_mv"
echo "idd_change_pct = $&idd_change_pct"
echo "atest_error_pct = $&atest_error_pct"
.endc
.end
