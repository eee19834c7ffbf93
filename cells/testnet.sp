* testnet: feedback, short, comparator and monitor switches

.subckt testnet sense inp inn out tout nbias ptrack atest cmp cmp_b mon mon_b vdd vss

* fb switch, closed in buffer mode
XMfb_n sense fb_on inn vss sg13_hv_nmos w=16u l=0.45u ng=2                     ; ron 390 ohm worst (ss_hot), 2.9 nV/rtHz
XMfb_p sense fb_on_b inn vdd sg13_hv_pmos w=32u l=0.4u ng=4                    ; carries the 2.0 V end

* short switch, closed in comparator mode
XMshort_n inp short_on inn vss sg13_hv_nmos w=16u l=0.45u ng=2                 ; ron as fb
XMshort_p inp short_on_b inn vdd sg13_hv_pmos w=32u l=0.4u ng=4                ; ron as fb

* comparator output to the tester pin
* Driven with short, not with cmp: the pin's 20 pF pulls out by a volt when it
* connects, and that step must not reach inn through a fb switch still closing.
XMcmp_n out short_on tout vss sg13_hv_nmos w=4u l=0.45u ng=1                   ; 20 pF pin settles in 100 ns
XMcmp_p out short_on_b tout vdd sg13_hv_pmos w=8u l=0.4u ng=1                  ; matches the n side

* bias monitor
* atest reads a copy of the bias diode rather than nbias, because the tester's
* 1 Mohm drew its current through the 10 kohm filter and cut the supply current
* by 7%. The copy is set for that load, and an open pin reads 1.4% high.
XMreplica_p replica ptrack vdd vdd sg13_hv_pmos w=37.3u l=4u ng=10             ; ten ptrack units, 10 uA
XMreplica_n replica replica vss vss sg13_hv_nmos w=17.4u l=4u ng=10            ; 9.5 units of the bias diode, the pin draws the rest
XMmon_n replica mon atest vss sg13_hv_nmos w=2u l=0.45u ng=1                   ; ron 1 kohm, 1 mV into the 1 Mohm pin
XMmon_p replica mon_b atest vdd sg13_hv_pmos w=4u l=0.4u ng=1                  ; matches the n side

* Break-before-make without a loop: each switch closes only once cmp and its
* delayed copy agree, and opens as soon as cmp moves. A cross-coupled version
* had no unique operating point that ngspice could find.
XMdelay_p cmp_slow_b cmp vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1                  ; weak charge of the cap sets the gap
XMdelay_n cmp_slow_b cmp vss vss sg13_hv_nmos w=0.3u l=20u ng=1                  ; weak discharge, about the PMOS's speed
XCdelay cmp_slow_b vss cap_cmim w=20u l=20u                                      ; 600 fF, 107 ns gap at ff_cold
XMlate_n cmp_late cmp_slow_b vss vss sg13_hv_nmos w=0.5u l=1u ng=1               ; long L limits crowbar on the slow ramp
XMlate_p cmp_late cmp_slow_b vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1               ; long L limits crowbar on the slow ramp

* fb enable, NOR of cmp and its delayed copy
XMnor_fb_p1 nor_fb_mid cmp vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1                 ; series pair, 2 ns edge
XMnor_fb_p2 nor_fb cmp_late nor_fb_mid vdd sg13_hv_pmos w=2u l=0.4u ng=1         ; series pair, 2 ns edge
XMnor_fb_n1 nor_fb cmp vss vss sg13_hv_nmos w=1u l=0.45u ng=1                    ; minimum drive
XMnor_fb_n2 nor_fb cmp_late vss vss sg13_hv_nmos w=1u l=0.45u ng=1               ; minimum drive

* fb closes on a slow ramp and opens fast. Closing onto a railed output, a
* fast edge steps inn by up to 2 V and the pair's gate capacitance carries the
* step into inp, so each closing edge is a small bias current into a capacitor.
* The drivers keep their 3 um lengths, since with short ones the amplifier's
* operating point no longer converged.
XMdrive_fb_bn fb_on_b nor_fb ramp_n vss sg13_hv_nmos w=0.3u l=3u ng=1           ; a switch, XMramp_n sets the current
XMramp_n ramp_n nbias vss vss sg13_hv_nmos w=1.83u l=16u ng=1                   ; a quarter tail unit, 0.25 uA ramp current
XMdrive_fb_bp fb_on_b nor_fb vdd vdd sg13_hv_pmos w=0.6u l=3u ng=1              ; opens the p switch
XCramp_b fb_on_b vss cap_cmim w=13u l=13u                                       ; 250 fF, 0.25 uA ramps it in 3 us
XMdrive_fb_n fb_on fb_on_b vss vss sg13_hv_nmos w=0.3u l=3u ng=1                ; opens the n switch
XMdrive_fb_p fb_on fb_on_b ramp_p vdd sg13_hv_pmos w=0.6u l=3u ng=1             ; a switch, XMramp_p sets the current
XMramp_p ramp_p ptrack vdd vdd sg13_hv_pmos w=3.73u l=16u ng=1                  ; a quarter ptrack unit, 0.25 uA ramp current
XCramp fb_on vss cap_cmim w=13u l=13u                                           ; 250 fF, 0.25 uA ramps it in 3 us

* short enable, AND of cmp and its delayed copy
XMnand_short_p1 nand_short cmp vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1             ; minimum drive
XMnand_short_p2 nand_short cmp_late vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1        ; minimum drive
XMnand_short_n1 nand_short cmp nand_short_mid vss sg13_hv_nmos w=1u l=0.45u ng=1 ; series pair
XMnand_short_n2 nand_short_mid cmp_late vss vss sg13_hv_nmos w=1u l=0.45u ng=1   ; series pair
XMdrive_short_n short_on nand_short vss vss sg13_hv_nmos w=0.3u l=3u ng=1        ; 10 ns edges cut the kick into inp
XMdrive_short_p short_on nand_short vdd vdd sg13_hv_pmos w=0.6u l=3u ng=1        ; 10 ns edges cut the kick into inp
XMdrive_short_bn short_on_b short_on vss vss sg13_hv_nmos w=0.3u l=3u ng=1       ; 10 ns edges cut the kick into inp
XMdrive_short_bp short_on_b short_on vdd vdd sg13_hv_pmos w=0.6u l=3u ng=1       ; 10 ns edges cut the kick into inp

.ends testnet
