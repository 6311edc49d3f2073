pommel-front noise figure over 3.1 to 4.8 GHz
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

* Source resistor at 290 K, load noiseless
* This ngspice takes a resistor's temp as an offset from 27 C whatever the corner
* (temp=16.85 gave 317 K), so -10.15 puts the source at 290 K at every corner.
* tests/test_noise_source.py checks it on a bare resistor.
VIN src 0 dc 0 ac 1
RSRC src rfin 50 temp=-10.15
Xdut rfin rfout vdd_pin 0 iref trim0 trim1 trim2 trim3 en gain_lo lna
RLOAD rfout 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
* 50 MHz grid, so 4.0 GHz is the 19th point exactly
noise v(rfout) VIN lin 35 3.1e9 4.8e9
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
rusage all
.endc
.end
