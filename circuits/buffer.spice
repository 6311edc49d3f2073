.subckt buffer in rfout vn vdd vss en

* ENABLE
XMEN enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XPEN enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* GATE COUPLING AND BIAS
XCc4 in gate cap_cmim w=79u l=79u                     ; 9.4 pF, large against Cgs4
XRg gate vdd vss rsil w=1u l=1400u                    ; 10 kohm from vdd, gate sits at vdd

* FOLLOWER
XM4 vdd gate src vss sg13_lv_nmos w=30u l=0.13u ng=15 m=24 rfmode=1   ; 720 um, gm/ID about 10 at 14.5 mA
XCws src vss cparasitic c=60f

* SINK BEHIND A CHOKE
* The sink's junction and output conductance at the source set most of the follower's
* IM3 when it hangs on the RF node, so it sits behind a choke on a node held by Cx.
XLch src sink lumped_inductor l=3n                    ; 75 ohm at 4 GHz, tunes out part of the source's capacitance
XCx sink vss cap_cmim w=82u l=82u                     ; 10 pF, holds the sink's drain quiet
XM7 sink sg vss vss sg13_lv_nmos w=1120u l=0.26u ng=280            ; 14.5 mA, 1120 units of the vn reference

* SINK GATE SWITCH
* Power-down grounds the sink's gate while the follower's gate stays on its resistor at
* vdd, so no current flows in the 10 kohm feed. The pass switch carries no DC.
XMSG vn en sg vss sg13_lv_nmos w=4u l=0.13u ng=1
XPSG vn enb sg vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMSO sg enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XCsg sg vss cap_cmim w=40u l=40u                      ; 2.4 pF, holds the gate against supply ripple through Cgd

* OUTPUT L-MATCH
XCout src lmatch cap_cmim w=52u l=52u                    ; 4 pF series, about 40 to 50 ohm with Lout
XLout lmatch vss lumped_inductor l=4n                    ; shunt, first high-pass for the supply tone

* RIPPLE HIGH-PASS
* A second series C and shunt L at the 50 ohm side, nearly transparent in the band,
* take another 25 dB off supply ripple at 200 MHz.
XCr lmatch rfout cap_cmim w=45u l=45u                    ; 3 pF
XLr rfout vss lumped_inductor l=6n                    ; 150 ohm at 4 GHz
.ends buffer
