Majtrim start-up with the analog supply first and dvdd 200 us later
xdut vdd 0 dvdd ibias inp out out tout atest code5 code4 code3 code2 code1 code0 cmp mon fast majtrim
.include cells/majtrim.sp

* vdd ramps at once, dvdd is absent for 200 us
vsupply vdd 0 pwl(0 0 10u {vdd})
vlogic dvdd 0 pwl(0 0 210u 0 220u {dvdd})
ibias vdd ibias 10u

vsource source 0 1.7
rsource source inp 1k
cload out 0 10p

* The register's outputs are supplied by dvdd, so they are absent with it.
ecode5 drive5 0 dvdd 0 1
rcode5 drive5 code5 1k
rcode4 0 code4 1k
rcode3 0 code3 1k
rcode2 0 code2 1k
rcode1 0 code1 1k
rcode0 0 code0 1k
rcmp 0 cmp 1k
rmon 0 mon 1k
rfast 0 fast 1k

* The supply ramp stops trapezoidal integration with 'timestep too small' at
* some corners while the DAC's units float before the shifters settle.
.option method=gear reltol=1e-4

.control
save v(out) v(inp)
tran 50n 420u 0 200n uic
meas tran before find v(out) at=200u
meas tran input_before find v(inp) at=200u
meas tran after find v(out) at=420u
meas tran input_after find v(inp) at=420u
let error_before = abs(before - input_before)*1e3
let error_after = abs(after - input_after)*1e3
echo "error_mv = $&error_before"
echo "error_mv = $&error_after"
.endc
.end
