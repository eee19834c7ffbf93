Majtrim input noise at 1 kHz, unity gain into 10 pF
xdut vdd 0 dvdd ibias inp out out tout atest code5 code4 code3 code2 code1 code0 cmp mon fast majtrim
.include cells/majtrim.sp

vsupply vdd 0 {vdd}
vlogic dvdd 0 {dvdd}
ibias vdd ibias 10u

vsource source 0 dc 1.7 ac 1
rsource source inp 1k
cload out 0 10p

vcode5 drive5 0 {dvdd}
rcode5 drive5 code5 1k
rcode4 0 code4 1k
rcode3 0 code3 1k
rcode2 0 code2 1k
rcode1 0 code1 1k
rcode0 0 code0 1k
rcmp 0 cmp 1k
rmon 0 mon 1k
rfast 0 fast 1k

* The input-referred figure includes the 1 kohm source (4.1 nV/rtHz at 27 C).
.control
noise v(out) vsource lin 1 1k 1k
setplot noise1
let en_nv = inoise_spectrum*1e9
echo "en_1khz_nv = $&en_nv"

* spectrum for the datasheet's curve
noise v(out) vsource dec 10 10 10meg
setplot previous
let density_nv = inoise_spectrum*1e9
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt density_nv
.endc
.end
