* dvdd_detect: holds the level shifters while dvdd is low

.subckt dvdd_detect dvdd hold vdd vss

* weak pull-up, gates on dvdd so it weakens as dvdd rises
XMweak1 stack1 dvdd vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1                     ; four in series, 250 nA at tt with dvdd up
XMweak2 stack2 dvdd stack1 vdd sg13_hv_pmos w=0.3u l=10u ng=1                  ; four in series, 250 nA at tt with dvdd up
XMweak3 stack3 dvdd stack2 vdd sg13_hv_pmos w=0.3u l=10u ng=1                  ; four in series, 250 nA at tt with dvdd up
XMweak4 detect dvdd stack3 vdd sg13_hv_pmos w=0.3u l=10u ng=1                  ; four in series, 250 nA at tt with dvdd up

* dvdd sense
XMsense detect dvdd vss vss sg13_hv_nmos w=0.6u l=2u ng=1                      ; release at 0.72 V at tt

* hysteresis, on once released
XMassist detect detect_b assist vss sg13_hv_nmos w=0.6u l=2u ng=1              ; 60 mV lower return
XMassist_gate assist dvdd vss vss sg13_hv_nmos w=0.6u l=2u ng=1                ; 60 mV lower return

* buffers
XMfirst_n detect_b detect vss vss sg13_hv_nmos w=0.3u l=4u ng=1                ; long L limits crowbar near the threshold
XMfirst_p detect_b detect vdd vdd sg13_hv_pmos w=0.3u l=4u ng=1                ; long L limits crowbar near the threshold
XMhold_n hold detect_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1                  ; eight hold gates
XMhold_p hold detect_b vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1                   ; eight hold gates

.ends dvdd_detect
