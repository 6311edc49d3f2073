.subckt gain_stage in out vb_main vb_cas rep vddf vss gain_lo

* RIPPLE TRAP
* The series capacitor and shunt coil turn the interstage into a high-pass, so that supply
* ripple on the CG output (L1 is a short at 50 MHz) never reaches the gates.
XCs in hp cap_cmim w=44u l=44u                    ; 2.9 pF series
XLh hp vss lumped_inductor l=3.8n                     ; shunt, 1.2 ohm at 50 MHz

* MAIN GATE
XCc2 hp g_main cap_cmim w=36u l=36u                   ; 2 pF, large against Cgs2
XRb g_main vb_main vss rsil w=1u l=700u               ; 4.9 kohm, 10 ns with Cc2

* AUX GATE
XCc5 hp g_aux cap_cmim w=52u l=52u                    ; 4 pF, twice Cc2, so the aux gate swings as far as the main gate
XRa g_aux rep vss rsil w=1u l=2800u                   ; 20 kohm, no DC flows so VGS copies the replica
XCra rep vss cap_cmim w=30u l=30u                     ; 1.35 pF holds rep quiet

* CASCODE GATE
XRcas vb_cas g_cas vss rsil w=1u l=300u               ; 2.1 kohm
XCcas g_cas vss cap_cmim w=82u l=82u                  ; 10 pF, 21 ns, holds M3 gate at RF ground

* PARALLEL LOAD
* R2 sits beside L2 rather than in series with it, so the drain loses only the coil's
* 12 ohm of DC drop and M3 keeps about 0.15 V more headroom under the hot, low-supply swing.
XR2 vddf out vss rsil w=2u l=80u                      ; about 280 ohm, sets the gain across the band
XL2 vddf out lumped_inductor l=4.7n                   ; carries the DC, resonates the drain near 4 GHz

* LOW-GAIN SHUNT
XCLO out lo cap_cmim w=45u l=45u                       ; 3 pF
XRLO lo sw vss rppd w=10u l=2.6u                       ; about 75 ohm
XMLO sw gain_lo vss vss sg13_lv_nmos w=20u l=0.13u ng=4

Xcore out g_main g_aux g_cas rep vss lna_core
.ends gain_stage
