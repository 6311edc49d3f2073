pommel-front two-tone IIP3, two tones about centre_mhz at tone_dbm each
.include circuits/lna.spice
.include circuits/gain_stage.spice
.include benches/rails.inc
.include benches/reference.inc
.include benches/modes.inc
.include benches/trim.inc

* LOW GAIN
* Set to 1 by the low-gain rows.
.param gain_lo=0
.csparam gain_lo={gain_lo}

* TONES
* Set per run with --at centre_mhz=..., spacing_mhz=... or tone_dbm=... . The defaults
* give 3.99 and 4.01 GHz with 20 mV of EMF a tone, -30 dBm available from 50 ohm. The
* 100 ns window holds whole cycles of both tones and both IM3 products only while the
* tones sit on a 10 MHz grid: keep centre_mhz on that grid and spacing_mhz at 20.
.param centre_mhz=4000 spacing_mhz=20 tone_dbm=-30
.param tone1_hz={(centre_mhz-spacing_mhz/2)*1e6} tone2_hz={(centre_mhz+spacing_mhz/2)*1e6}
.param tone_emf_v={0.02*pow(10,(tone_dbm+30)/20)}
.csparam tone1_hz={tone1_hz}
.csparam tone2_hz={tone2_hz}
.csparam tone_dbm={tone_dbm}
.csparam tone_emf_v={tone_emf_v}

VTONE1 tone1 0 dc 0 sin(0 {tone_emf_v} {tone1_hz})
VTONE2 tone2 tone1 dc 0 sin(0 {tone_emf_v} {tone2_hz})
RSRC tone2 rfin 50
Xdut rfin rfout vdd_pin 0 iref trim0 trim1 trim2 trim3 en gain_lo lna
RLOAD rfout 0 50

* IM3 sits 50 to 70 dB under the tones, and the coherent 100 ns window needs a
* uniform grid. The step is held at 8 ps with trapezoidal integration, and trtol is
* raised so far that truncation error never cuts it. Gear at 8 ps damps the tones and
* reads IIP3 0.55 dB high, while the trapezoidal rule stays within 0.04 dB of the
* 4 ps Gear runs at a third of their time (runs/step_check.txt).
.option reltol=1e-5 method=trap trtol=1e7 klu

* The post measures at the tones and level written to tones.txt, never at its own
* defaults. The file is written before the transient so that a bad parameter shows
* at once; a run that fails later leaves no twotone.dat, and the post fails on that.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
echo "tone1_hz $&tone1_hz" > tones.txt
echo "tone2_hz $&tone2_hz" >> tones.txt
echo "tone_dbm $&tone_dbm" >> tones.txt
echo "tone_emf_v $&tone_emf_v" >> tones.txt
save v(rfout)
tran 8p 110n 0 8p
wrdata twotone.dat v(rfout)
rusage all
.endc
.end
