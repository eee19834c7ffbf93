Majtrim bridge kick: current in the bridge's source as comparator mode is entered and left at each rail

xdut vdd 0 dvdd ibias inp out out tout atest code5 code4 code3 code2 code1 code0 cmp mon fast majtrim
.include cells/majtrim.sp

* supplies and bias
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias vdd ibias 10u

* bridge at 1.4 V, then at 2.0 V from 62 us
Vsource source 0 pwl(0 1.4 60u 1.4 62u 2.0)
Rsource source inp 1k
Cload out 0 10p
Ctout tout 0 20p
Rtout tout 0 1Meg
Catest atest 0 20p
Ratest atest 0 1Meg

* Code 63 rails the open-loop output high and code 0 low. Each code is loaded in
* buffer mode, and comparator mode lasts 15 us at a time.
Vcode drivecode 0 pwl(0 {dvdd} 32u {dvdd} 32.001u 0 62u 0 62.001u {dvdd} 92u {dvdd} 92.001u 0)
Rcode5 drivecode code5 1k
Rcode4 drivecode code4 1k
Rcode3 drivecode code3 1k
Rcode2 drivecode code2 1k
Rcode1 drivecode code1 1k
Rcode0 drivecode code0 1k
Vcmp drivecmp 0 pwl(0 0 5u 0 5.001u {dvdd} 20u {dvdd} 20.001u 0
+ 35u 0 35.001u {dvdd} 50u {dvdd} 50.001u 0
+ 65u 0 65.001u {dvdd} 80u {dvdd} 80.001u 0
+ 95u 0 95.001u {dvdd} 110u {dvdd} 110.001u 0)
Rcmp drivecmp cmp 1k
Rmon 0 mon 1k
Rfast 0 fast 1k

* Tight tolerances with a loose step limit, since at reltol 1e-4 the mode
* changes ended in 'timestep too small' at any step limit from 18 to 400 ns.
.option method=gear reltol=1e-5 vntol=1e-8 abstol=1e-12
.nodeset v(out)=1.4 v(xdut.inn)=1.4

.control
save v(out) v(vdd) i(vsource)
tran 2n 122u 0 200n

* The output must reach its rail before each exit, or the exit tests nothing.
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
meas tran rail_high_low_input when v(out)=$&high rise=1 from=5u to=20u
meas tran rail_low_low_input when v(out)=$&low fall=1 from=35u to=50u
meas tran rail_high_high_input when v(out)=$&high rise=1 from=65u to=80u
meas tran rail_low_high_input when v(out)=$&low fall=1 from=95u to=110u
let rail_us = 1e6 * (rail_high_low_input - 5u)
echo "rail_us = $&rail_us"
let rail_us = 1e6 * (rail_low_low_input - 35u)
echo "rail_us = $&rail_us"
let rail_us = 1e6 * (rail_high_high_input - 65u)
echo "rail_us = $&rail_us"
let rail_us = 1e6 * (rail_low_high_input - 95u)
echo "rail_us = $&rail_us"

* bridge current from each entry to its exit, and from each exit until fb is closed
let bridge_ua = 1e6 * abs(i(vsource))
meas tran entry_high_low_input max bridge_ua from=5u to=19.9u
meas tran exit_high_low_input max bridge_ua from=20u to=31.9u
meas tran entry_low_low_input max bridge_ua from=35u to=49.9u
meas tran exit_low_low_input max bridge_ua from=50u to=59.9u
meas tran entry_high_high_input max bridge_ua from=65u to=79.9u
meas tran exit_high_high_input max bridge_ua from=80u to=91.9u
meas tran entry_low_high_input max bridge_ua from=95u to=109.9u
meas tran exit_low_high_input max bridge_ua from=110u to=122u
compose entries values $&entry_high_low_input $&entry_low_low_input $&entry_high_high_input $&entry_low_high_input
compose exits values $&exit_high_low_input $&exit_low_low_input $&exit_high_high_input $&exit_low_high_input
let entry_peak_ua = vecmax(entries)
let exit_peak_ua = vecmax(exits)
let inp_peak_ua = (entry_peak_ua gt exit_peak_ua) * entry_peak_ua + (entry_peak_ua le exit_peak_ua) * exit_peak_ua
echo "entry_peak_ua = $&entry_peak_ua"
echo "exit_peak_ua = $&exit_peak_ua"
echo "inp_peak_ua = $&inp_peak_ua"
.endc
.end
