Majtrim trim: buffer offset at every code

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

* register drivers, buffer mode
Vcode5 drive5 0 0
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

* Offsets of tens of microvolts need tolerances far below the defaults.
.option reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
* Loop vectors live in the const plot, because every op opens a new plot.
* A code whose op fails keeps the 1 kV fill, which the post script rejects.
setplot const
let offsets = unitvec(64)*1e3
let code = 0
let level = 0
op
let const.level = v(dvdd)

while code < 64
  alter vcode5 dc = level*(floor(code/32) % 2)
  alter vcode4 dc = level*(floor(code/16) % 2)
  alter vcode3 dc = level*(floor(code/8) % 2)
  alter vcode2 dc = level*(floor(code/4) % 2)
  alter vcode1 dc = level*(floor(code/2) % 2)
  alter vcode0 dc = level*(code % 2)
  op
  let const.offsets[code] = v(out) - v(inp)
  let const.code = code + 1
end

setplot new
let code = vector(64)
setscale code
let offset = const.offsets
set wr_singlescale
set wr_vecnames
wrdata trim_offsets.txt offset
.endc

.end
