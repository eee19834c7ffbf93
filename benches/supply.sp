Majtrim supply current through all 64 trim codes in one transient
xdut vdd 0 dvdd ibias inp out out tout atest code5 code4 code3 code2 code1 code0 cmp mon fast majtrim
.include cells/majtrim.sp

vsupply vdd 0 {vdd}
vlogic dvdd 0 {dvdd}
ibias vdd ibias 10u

vsource source 0 1.7
rsource source inp 1k
cload out 0 10p

* binary count, one code every 2 us, 1 ns edges
vcode0 drive0 0 pulse(0 {dvdd} 2u 1n 1n 2u 4u)
vcode1 drive1 0 pulse(0 {dvdd} 4u 1n 1n 4u 8u)
vcode2 drive2 0 pulse(0 {dvdd} 8u 1n 1n 8u 16u)
vcode3 drive3 0 pulse(0 {dvdd} 16u 1n 1n 16u 32u)
vcode4 drive4 0 pulse(0 {dvdd} 32u 1n 1n 32u 64u)
vcode5 drive5 0 pulse(0 {dvdd} 64u 1n 1n 64u 128u)
rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k
rcode3 drive3 code3 1k
rcode4 drive4 code4 1k
rcode5 drive5 code5 1k
rcmp 0 cmp 1k
rmon 0 mon 1k
rfast 0 fast 1k

* From ground, Newton failed and ngspice fell back to a transient start, so
* Newton starts at the input level.
.nodeset v(out)=1.7 v(xdut.inn)=1.7

.control
save i(vsupply)
tran 10n 128u 0 50n
let worst = 0
let code = 0
while code < 64
  let start = code*2u + 1.5u
  let stop = code*2u + 1.95u
  meas tran window avg i(vsupply) from=$&start to=$&stop
  let current = -window
  if current > worst
    let worst = current
  end
  let code = code + 1
end
let idd_ua = worst*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
