* Majtrim trim DAC
.subckt trimdac c5 c4 c3 c2 c1 c0 c5b c4b c3b c2b c1b c0b cmp cmp_b fold_a fold_b nbias ncas vdd vss

* reference: one tail unit, turned around by a PMOS mirror into 16 DAC units.
* The diode has no cascode: it would need ncas a volt lower than the units' cascodes.
XMR1 ref nbias vss vss sg13_hv_nmos w=1.83u l=4u ng=1              ; DAC reference, one tail unit
XMR2 ref ref vdd vdd sg13_hv_pmos w=2u l=4u ng=1                   ; reference mirror, 1 uA
XMR3 gate ref vdd vdd sg13_hv_pmos w=2u l=4u ng=1                  ; reference mirror, 1 uA
XMR4 gate gate vss vss sg13_hv_nmos w=14.24u l=43.2u ng=16  ; DAC diode, 16 units

* bit k: 2^k units, cascode, steering pair; a set bit goes to fold_b
XMU5 unit5 gate vss vss sg13_hv_nmos w=28.48u l=43.2u ng=32        ; bit 5, carry-step sigma 0.06 step
XMC5 steer5 ncas unit5 vss sg13_hv_nmos w=2u l=2u ng=1             ; DAC cascode, holds the units' Vds
XMA5 fold_a c5b steer5 vss sg13_hv_nmos w=1u l=0.5u ng=1           ; steering switch
XMB5 fold_b c5 steer5 vss sg13_hv_nmos w=1u l=0.5u ng=1            ; steering switch
XMU4 unit4 gate vss vss sg13_hv_nmos w=14.24u l=43.2u ng=16        ; bit 4, carry-step sigma 0.06 step
XMC4 steer4 ncas unit4 vss sg13_hv_nmos w=2u l=2u ng=1             ; DAC cascode, holds the units' Vds
XMA4 fold_a c4b steer4 vss sg13_hv_nmos w=1u l=0.5u ng=1           ; steering switch
XMB4 fold_b c4 steer4 vss sg13_hv_nmos w=1u l=0.5u ng=1            ; steering switch
XMU3 unit3 gate vss vss sg13_hv_nmos w=7.12u l=43.2u ng=8          ; bit 3, carry-step sigma 0.06 step
XMC3 steer3 ncas unit3 vss sg13_hv_nmos w=2u l=2u ng=1             ; DAC cascode, holds the units' Vds
XMA3 fold_a c3b steer3 vss sg13_hv_nmos w=1u l=0.5u ng=1           ; steering switch
XMB3 fold_b c3 steer3 vss sg13_hv_nmos w=1u l=0.5u ng=1            ; steering switch
XMU2 unit2 gate vss vss sg13_hv_nmos w=3.56u l=43.2u ng=4          ; bit 2, carry-step sigma 0.06 step
XMC2 steer2 ncas unit2 vss sg13_hv_nmos w=2u l=2u ng=1             ; DAC cascode, holds the units' Vds
XMA2 fold_a c2b steer2 vss sg13_hv_nmos w=1u l=0.5u ng=1           ; steering switch
XMB2 fold_b c2 steer2 vss sg13_hv_nmos w=1u l=0.5u ng=1            ; steering switch
XMU1 unit1 gate vss vss sg13_hv_nmos w=1.78u l=43.2u ng=2          ; bit 1, carry-step sigma 0.06 step
XMC1 steer1 ncas unit1 vss sg13_hv_nmos w=2u l=2u ng=1             ; DAC cascode, holds the units' Vds
XMA1 fold_a c1b steer1 vss sg13_hv_nmos w=1u l=0.5u ng=1           ; steering switch
XMB1 fold_b c1 steer1 vss sg13_hv_nmos w=1u l=0.5u ng=1            ; steering switch
XMU0 unit0 gate vss vss sg13_hv_nmos w=0.89u l=43.2u ng=1          ; bit 0, carry-step sigma 0.06 step
XMC0 steer0 ncas unit0 vss sg13_hv_nmos w=2u l=2u ng=1             ; DAC cascode, holds the units' Vds
XMA0 fold_a c0b steer0 vss sg13_hv_nmos w=1u l=0.5u ng=1           ; steering switch
XMB0 fold_b c0 steer0 vss sg13_hv_nmos w=1u l=0.5u ng=1            ; steering switch

* Half a step into fold_a in comparator mode, dumped to vdd otherwise, so the
* comparator flips halfway between two codes. It pulls against the set bits,
* which makes the search end on the nearer code.
XMUH unith gate vss vss sg13_hv_nmos w=0.89u l=43.2u ng=1          ; half-step unit
XMCH steerh ncas unith vss sg13_hv_nmos w=2u l=2u ng=1             ; DAC cascode, holds the units' Vds
XMAH fold_a cmp steerh vss sg13_hv_nmos w=1u l=0.5u ng=1           ; steering switch
XMBH vdd cmp_b steerh vss sg13_hv_nmos w=1u l=0.5u ng=1            ; steering switch
.ends trimdac
