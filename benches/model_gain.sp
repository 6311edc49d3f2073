pommel-front model fit, gain stage and buffer two-tone from the CG's output impedance
.include circuits/gain_stage.spice
.include benches/model_blocks.inc
.include benches/rails.inc
.include benches/reference.inc
.include benches/modes.inc
.include benches/trim.inc

* TONES AND STEP
* The tones sit 100 MHz apart, so that a 20 ns window is coherent. The run settles for
* 5 ns before the window. The low-gain fit sets other tones and another step.
.param tone_low=3.95e9 tone_high=4.05e9 tran_step=8p tran_stop=25n
.csparam tran_step={tran_step}
.csparam tran_stop={tran_stop}

* CG OUTPUT AS A NORTON SOURCE
ITONE1 0 gain_in dc 0 sin(0 {norton_amp} {tone_low})
ITONE2 0 gain_in dc 0 sin(0 {norton_amp} {tone_high})
Rsource gain_in 0 {source_r}
Lsource gain_in 0 {source_l}
Csource gain_in 0 {source_c}

Xdut gain_in rfout vdd_pin 0 iref trim0 trim1 trim2 trim3 en gain_lo gain_block other={cg_current}
RLOAD rfout 0 50

* Step and integration as in benches/twotone.sp
.option reltol=1e-5 method=trap trtol=1e7 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(rfout) v(xdut.gain_out) v(gain_in)
foreach code $fit_codes
  alterparam trim_code = $code
  reset
  tran $&tran_step $&tran_stop 0 $&tran_step
  wrdata gain_twotone_{$code}.dat v(rfout) v(xdut.gain_out) v(gain_in)
end
rusage all
.endc
.end
