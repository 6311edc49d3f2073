.subckt buffer in rfout vn vdd vss

* GATE COUPLING AND BIAS
XCc4 in gate cap_cmim w=79u l=79u                     ; 9.4 pF, large against Cgs4
XRg gate vdd vss rsil w=1u l=1400u                    ; 10 kohm from vdd, gate sits at vdd

* FOLLOWER
XM4 vdd gate src vss sg13_lv_nmos w=30u l=0.13u ng=15 m=24 rfmode=1   ; 720 um, gm/ID about 9 at 15 mA
XM7 src vn vss vss sg13_lv_nmos w=1360u l=0.26u ng=340             ; 17.6 mA, 1360 units of the vn reference at the source's 0.5 V
XCws src vss cparasitic c=60f

* OUTPUT L-MATCH
XCout src rfout cap_cmim w=52u l=52u                  ; 4 pF series, about 40 to 50 ohm with Lout
XLout rfout vss lumped_inductor l=4n                  ; shunt, high-pass for the supply tone
.ends buffer
