.subckt cg_stage rfin out vb vddf vss gain_lo

* INPUT MATCH
XCin rfin src cap_cmim w=77u l=77u                     ; 8.9 pF, 6 ohm at 3.1 GHz
XLs src vss lumped_inductor l=10n                      ; tunes Cgs1 low in the band for S11 at 3.1 GHz, 25 ohm at DC
XCws src vss cparasitic c=40f                          ; source wiring

* COMMON-GATE DEVICE
XM1 out gate src vss sg13_lv_nmos w=18u l=0.13u ng=9 m=10 rfmode=1  ; 180 um at about 3.8 mA, gm1 Rs near 1.8 holds NF at 85 C
* The RF model carries a fixed 40 ohm gate resistance for each device, so M1 is ten devices in parallel (4 ohm).

* GATE BIAS AND DECOUPLING
XRg vb gate vss rsil w=1u l=20u                        ; 140 ohm isolates the bias line
XCg gate vss cap_cmim w=40u l=40u                      ; 2.4 pF, holds the gate at RF ground
XCwg gate vss cparasitic c=20f

* LOAD TANK
XL1 vddf out lumped_inductor l=2.8n                    ; carries the DC, resonates the drain and interstage
XR1 vddf out vss rsil w=2u l=300u                      ; 1.05 kohm, CG gain sets the NF ahead of the gain stage
XCwo out vss cparasitic c=30f

* LOW-GAIN SHUNT
* A series RC switched to vss. The resistor is small, so the open switch's capacitance
* behind it adds almost no loss to the tank in high gain.
XCLO out lo cap_cmim w=45u l=45u                       ; 3 pF, blocks the drain's DC
XRLO lo sw vss rppd w=10u l=1.9u                       ; about 55 ohm, p+ poly holds it over temperature
XMLO sw gain_lo vss vss sg13_lv_nmos w=20u l=0.13u ng=4  ; about 30 ohm on
.ends cg_stage
