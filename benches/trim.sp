* Majtrim trim: buffer offset at every code

xdut vdd 0 dvdd ibias inp out out tout atest code5 code4 code3 code2 code1 code0 cmp mon majtrim
.include cells/majtrim.sp

* supplies and bias
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias vdd ibias 10u

* bridge source and load
Vsource source 0 1.7
Rsource source inp 1k
Cload out 0 10p
Rtout tout 0 10meg
Ratest atest 0 10meg

* register drivers counting through every code, one code each 3 us, 1 ns edges
Vcode0 drive0 0 pulse(0 {dvdd} 3u 1n 1n 3u 6u)
Vcode1 drive1 0 pulse(0 {dvdd} 6u 1n 1n 6u 12u)
Vcode2 drive2 0 pulse(0 {dvdd} 12u 1n 1n 12u 24u)
Vcode3 drive3 0 pulse(0 {dvdd} 24u 1n 1n 24u 48u)
Vcode4 drive4 0 pulse(0 {dvdd} 48u 1n 1n 48u 96u)
Vcode5 drive5 0 pulse(0 {dvdd} 96u 1n 1n 96u 192u)
Rcode0 drive0 code0 1k
Rcode1 drive1 code1 1k
Rcode2 drive2 code2 1k
Rcode3 drive3 code3 1k
Rcode4 drive4 code4 1k
Rcode5 drive5 code5 1k
Vcmp drivecmp 0 0
Rcmp drivecmp cmp 1k
Vmon drivemon 0 0
Rmon drivemon mon 1k

* Operating points of this circuit need source stepping, so one at each code
* costs seconds. A transient through all codes settles each window to the
* operating point's value within a microvolt, and is three times faster.
.option method=gear reltol=1e-4

* From ground, Newton failed and ngspice fell back to a transient start, so
* Newton starts at the input level.
.nodeset v(out)=1.7 v(xdut.inn)=1.7

.control
save v(out) v(inp)
tran 10n 192u 0 200n
linearize v(out) v(inp)
let offset_all = v(out) - v(inp)

* sample each window near its end, and once earlier to show it has settled
let offsets = vector(64)
let drift = vector(64)
let code = 0
while code < 64
  let late = floor((code + 0.95)*300)
  let early = floor((code + 0.75)*300)
  let offsets[code] = offset_all[late]
  let drift[code] = offset_all[late] - offset_all[early]
  let code = code + 1
end
let settle_uv = maximum(abs(drift))*1e6
echo "settle_uv = $&settle_uv"

set source = $curplot
setplot new
let code = vector(64)
setscale code
let offset = {$source}.offsets
set wr_singlescale
set wr_vecnames
wrdata trim_offsets.txt offset
.endc

.end
