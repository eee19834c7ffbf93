* dvdd detector: holds the level shifters while dvdd is low

.subckt dvdd_detect dvdd hold vdd vss

* Ratioed sense with no hysteresis: a feedback loop here left ngspice with no
* operating point at some codes, and dvdd only passes the threshold on its ramps.
XMweak detect dvdd vdd vdd sg13_hv_pmos w=0.4u l=20u ng=1                      ; weak pull-up, weaker as dvdd rises
XMsense detect dvdd vss vss sg13_hv_nmos w=0.6u l=2u ng=1                      ; releases near 0.7 V at tt
XCdetect detect vss cap_cmim w=5u l=5u                                         ; 37 fF, keeps ngspice's steps on the ramps

* buffers
XMfirst_n detect_b detect vss vss sg13_hv_nmos w=0.3u l=4u ng=1                ; long L limits crowbar near the threshold
XMfirst_p detect_b detect vdd vdd sg13_hv_pmos w=0.3u l=4u ng=1                ; long L limits crowbar near the threshold
XMhold_n hold detect_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1                  ; nine hold gates
XMhold_p hold detect_b vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1                   ; nine hold gates

.ends dvdd_detect
