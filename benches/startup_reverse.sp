Majtrim start-up with dvdd first and the analog supply 100 us later
xdut vdd 0 dvdd ibias inp out out tout atest code5 code4 code3 code2 code1 code0 cmp mon fast majtrim
.include cells/majtrim.sp

* dvdd ramps at once, vdd 100 us later
vsupply vdd 0 pwl(0 0 100u 0 110u {vdd})
vlogic dvdd 0 pwl(0 0 10u {dvdd})
ibias vdd ibias pwl(0 0 100u 0 110u 10u)

vsource source 0 1.7
rsource source inp 1k
cload out 0 10p

* The register drives code 32 from dvdd, as after its reset.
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

* The vdd ramp ended in 'timestep too small' with trapezoidal integration, and
* with gear at default tolerances at ss_cold and ff_cold, so we run it at the
* decision bench's tolerances.
.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
save v(out) v(inp)
tran 50n 400u 0 200n uic
meas tran after find v(out) at=400u
meas tran input_after find v(inp) at=400u
let error_after = abs(after - input_after)*1e3
echo "error_mv = $&error_after"
.endc
.end
