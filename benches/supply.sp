Majtrim supply current through all 64 trim codes, one transient in each range
xdut vdd 0 dvdd ibias inp out out tout atest code5 code4 code3 code2 code1 code0 cmp mon fast majtrim
.include cells/majtrim.sp

vsupply vdd 0 {vdd}
vlogic dvdd 0 {dvdd}
ibias vdd ibias 10u

vsource source 0 1.7
rsource source inp 1k
.param load=10p
cload out 0 {load}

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

* range, normal or fast
.param fast_bit=0
vfast drivefast 0 {fast_bit*dvdd}
rfast drivefast fast 1k

* From ground, Newton failed and ngspice fell back to a transient start, so
* Newton starts at the input level.
.nodeset v(out)=1.7 v(xdut.inn)=1.7

.control
save i(vsupply) v(xdut.fastv) v(vdd)
foreach bit 0 1
  * the fast range drives the ADC's 20 pF
  if $bit eq 1
    alterparam fast_bit = 1
    alterparam load = 20p
    reset
  end
  tran 10n 128u 0 50n

  * a range bit that did not reach stage 2 would repeat the normal range
  meas tran range_level avg v(xdut.fastv) from=2u to=128u
  if abs(range_level - $bit * v(vdd)[0]) > 0.1
    echo "supply: fastv sits at $&range_level V with the fast bit at $bit"
    quit 1
  end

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

  * vectors stay with their run's plot, so the figures are kept as variables
  let worst_ua = worst*1e6
  if $bit eq 0
    set normal_ua = "$&worst_ua"
  else
    set fast_ua = "$&worst_ua"
  end
end

* figures only once both ranges are complete
echo "idd_ua = $normal_ua"
echo "fast_idd_ua = $fast_ua"
.endc
.end
