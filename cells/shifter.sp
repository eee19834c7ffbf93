* shifter: one channel of the level-shifter bank

.subckt shifter in out out_b hold_clear hold_set dvdd vdd vss

* input inverter on dvdd
XMinput_n in_b in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1                     ; drives one hv gate
XMinput_p in_b in dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1                     ; drives one hv gate

* pull-downs from dvdd levels
XMpull_set set_n in vss vss sg13_hv_nmos w=4u l=0.45u ng=1                     ; flips the latch at 0.78 V (ss_cold)
XMpull_clear clear_n in_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1               ; flips the latch at 0.78 V (ss_cold)

* latch
XMlatch_set set_n clear_n vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1                ; weak, so the pull-downs win
XMlatch_clear clear_n set_n vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1              ; weak, so the pull-downs win

* reset value while dvdd is absent, the unused side is tied to vss
XMhold_set set_n hold_set vss vss sg13_hv_nmos w=1u l=0.45u ng=1               ; gate at vdd, beats the latch
XMhold_clear clear_n hold_clear vss vss sg13_hv_nmos w=1u l=0.45u ng=1         ; gate at vdd, beats the latch

* outputs
XMout_n out set_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1                       ; 0.2 pF in 5 ns at ss_hot
XMout_p out set_n vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1                        ; 0.2 pF in 5 ns at ss_hot
XMout_b_n out_b clear_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1                 ; 0.2 pF in 5 ns at ss_hot
XMout_b_p out_b clear_n vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1                  ; 0.2 pF in 5 ns at ss_hot

.ends shifter
