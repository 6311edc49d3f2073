pommel-front two-tone with 10 mV of supply ripple at two frequencies
.include circuits/lna.spice
.include circuits/gain_stage.spice
.include benches/trim.inc

* Ripple frequencies, set per run by the rows' at lists. Two ripple tones share a run
* because their sidebands fall clear of each other, of the tones and of the IM3 lines.
* 30 and 50 MHz can't share one, since 50 - 30 MHz is the tone spacing.
.param ripple_mhz=30 ripple2_mhz=200
.param ripple_hz={ripple_mhz*1e6} ripple2_hz={ripple2_mhz*1e6}
.csparam ripple_hz={ripple_hz}
.csparam ripple2_hz={ripple2_hz}

* BOND WIRE AND RIPPLE
* The ripple sources sit behind the bond wire. Against the 38 pF of on-chip
* decoupling the pin sees 10 mV of each to within 4 % up to 200 MHz.
VDD vdd vrip dc {vdd} sin({vdd} 0.01 {ripple_hz})
VRIP2 vrip 0 dc 0 sin(0 0.01 {ripple2_hz})
Lbond vdd bond 0.5n
Rbond bond vdd_pin 0.2
.include benches/reference.inc
.include benches/modes.inc

VTONE1 tone1 0 dc 0 sin(0 0.02 3.99e9)
VTONE2 tone2 tone1 dc 0 sin(0 0.02 4.01e9)
RSRC tone2 rfin 50
Xdut rfin rfout vdd_pin 0 iref trim0 trim1 trim2 trim3 en gain_lo lna
RLOAD rfout 0 50

* Step and integration as in benches/twotone.sp
.option reltol=1e-5 method=trap trtol=1e7 klu

* The post measures the sidebands of the ripple frequencies written to ripples.txt.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
echo "ripple_hz $&ripple_hz" > ripples.txt
echo "ripple_hz $&ripple2_hz" >> ripples.txt
save v(rfout)
tran 8p 110n 0 8p
wrdata ripple.dat v(rfout)
rusage all
.endc
.end
