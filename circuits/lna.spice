.subckt lna rfin rfout vdd vss iref trim0 trim1 trim2 trim3 en gain_lo

* SUPPLY DECOUPLING
XRdec vdd dec vss rsil w=10u l=4u                     ; 3 ohm damps the bond-wire resonance
XCdec dec vss cap_cmim w=160u l=160u                  ; 38 pF

* LOAD RAIL
XRf vdd vddf vss rsil w=20u l=14u                     ; 5 ohm, 40 mV drop at tt
XCf vddf vss cap_cmim w=200u l=200u                   ; 60 pF

* BLOCKS
Xcg rfin cg_out vb_cg vddf vss gain_lo cg_stage
Xgain cg_out gain_out vb_main vb_cas rep vddf vss gain_lo gain_stage
Xbuf gain_out rfout vn vdd vss en buffer
Xdac rep vn trim0 trim1 trim2 trim3 vdd vss en trim_dac
Xbias iref vb_cg vb_main vb_cas vn vdd vss en bias
.ends lna
