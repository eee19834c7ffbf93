* Majtrim trim: buffer offset at every code

xdut vdd 0 dvdd ibias inp out out tout atest code5 code4 code3 code2 code1 code0 cmp mon fast majtrim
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

* register drivers stepping through the codes in Gray order, one code each 2 us
* with 1 ns edges
* Only one level shifter switches at each change, which costs far fewer time
* points than counting in binary. The edges are listed as PWL corners: pulse
* sources with these periods stopped ngspice with 'timestep too small' at the
* edge at 72 us on two of ten mismatch seeds at tt.
Vcode0 drive0 0 pwl(0 0
+ 2u 0 2.001u {dvdd} 6u {dvdd} 6.001u 0 10u 0 10.001u {dvdd} 14u {dvdd} 14.001u 0
+ 18u 0 18.001u {dvdd} 22u {dvdd} 22.001u 0 26u 0 26.001u {dvdd} 30u {dvdd} 30.001u 0
+ 34u 0 34.001u {dvdd} 38u {dvdd} 38.001u 0 42u 0 42.001u {dvdd} 46u {dvdd} 46.001u 0
+ 50u 0 50.001u {dvdd} 54u {dvdd} 54.001u 0 58u 0 58.001u {dvdd} 62u {dvdd} 62.001u 0
+ 66u 0 66.001u {dvdd} 70u {dvdd} 70.001u 0 74u 0 74.001u {dvdd} 78u {dvdd} 78.001u 0
+ 82u 0 82.001u {dvdd} 86u {dvdd} 86.001u 0 90u 0 90.001u {dvdd} 94u {dvdd} 94.001u 0
+ 98u 0 98.001u {dvdd} 102u {dvdd} 102.001u 0 106u 0 106.001u {dvdd} 110u {dvdd} 110.001u 0
+ 114u 0 114.001u {dvdd} 118u {dvdd} 118.001u 0 122u 0 122.001u {dvdd} 126u {dvdd} 126.001u 0)
Vcode1 drive1 0 pwl(0 0
+ 4u 0 4.001u {dvdd} 12u {dvdd} 12.001u 0 20u 0 20.001u {dvdd} 28u {dvdd} 28.001u 0
+ 36u 0 36.001u {dvdd} 44u {dvdd} 44.001u 0 52u 0 52.001u {dvdd} 60u {dvdd} 60.001u 0
+ 68u 0 68.001u {dvdd} 76u {dvdd} 76.001u 0 84u 0 84.001u {dvdd} 92u {dvdd} 92.001u 0
+ 100u 0 100.001u {dvdd} 108u {dvdd} 108.001u 0 116u 0 116.001u {dvdd} 124u {dvdd} 124.001u 0)
Vcode2 drive2 0 pwl(0 0
+ 8u 0 8.001u {dvdd} 24u {dvdd} 24.001u 0 40u 0 40.001u {dvdd} 56u {dvdd} 56.001u 0
+ 72u 0 72.001u {dvdd} 88u {dvdd} 88.001u 0 104u 0 104.001u {dvdd} 120u {dvdd} 120.001u 0)
Vcode3 drive3 0 pwl(0 0
+ 16u 0 16.001u {dvdd} 48u {dvdd} 48.001u 0 80u 0 80.001u {dvdd} 112u {dvdd} 112.001u 0)
Vcode4 drive4 0 pwl(0 0
+ 32u 0 32.001u {dvdd} 96u {dvdd} 96.001u 0)
Vcode5 drive5 0 pwl(0 0
+ 64u 0 64.001u {dvdd})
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
Vfast drivefast 0 0
Rfast drivefast fast 1k

* Operating points of this circuit need source stepping, so one at each code
* costs seconds. A transient through all codes settles each window to the
* operating point's value within a microvolt, and is three times faster.
* With the default chgtol of 10 fC, nodes holding a few femtocoulombs kept the
* step near 100 ps for 10 ns after each change, about 95 time points a code.
* At 1 pC a code takes about 30, and the 64 offsets at tt, ss_hot, ff_cold and
* two mismatch seeds at tt moved by 0.12 uV at most.
.option method=gear reltol=1e-4 chgtol=1e-12

* From ground, Newton failed and ngspice fell back to a transient start, so
* Newton starts at the input level.
.nodeset v(out)=1.7 v(xdut.inn)=1.7
* With dvdd up the detector's node sits near ground. Newton starts it there,
* as in the production bench, because it stalled on the detector otherwise.
.nodeset v(xdut.xshift.xdetect.detect)=0 v(xdut.xshift.xdetect.detect_b)={vdd} v(xdut.xshift.hold)=0

.control
* Where Newton and its stepping fail, the transient operating point with its
* default 100 ns steps stopped on 'timestep too small' at the dvdd detector
* for some seeds. At 10 ns steps over 20 us it finished for those seeds.
optran 1 1 1 10n 20u 0
save v(out) v(inp)
tran 10n 128u 0 200n
linearize v(out) v(inp)
let offset_all = v(out) - v(inp)

* sample each window near its end, and once earlier to show it has settled
let offsets = vector(64)
let drift = vector(64)
let window = 0
while window < 64
  let late = floor((window + 0.95)*200)
  let early = floor((window + 0.75)*200)

  * window k holds the Gray code of k, the exclusive or of k and k/2
  let code = 0
  let bit = 0
  while bit < 6
    let here = floor(window/2^bit) - 2*floor(window/2^(bit + 1))
    let above = floor(window/2^(bit + 1)) - 2*floor(window/2^(bit + 2))
    let code = code + abs(here - above)*2^bit
    let bit = bit + 1
  end

  let offsets[code] = offset_all[late]
  let drift[code] = offset_all[late] - offset_all[early]
  let window = window + 1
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
