pommel-front model fit, gain stage and buffer two-tone from the CG's output impedance
.include circuits/gain_stage.spice
.include benches/model_blocks.inc
.include benches/rails.inc
.include benches/trim.inc

* CG OUTPUT AS A NORTON SOURCE
ITONE1 0 gain_in dc 0 sin(0 {norton_amp} 3.95e9)
ITONE2 0 gain_in dc 0 sin(0 {norton_amp} 4.05e9)
Rsource gain_in 0 {source_r}
Lsource gain_in 0 {source_l}
Csource gain_in 0 {source_c}

Xdut gain_in rfout vdd_pin 0 iref trim0 trim1 trim2 trim3 gain_block other={cg_current}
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
  tran 8p 25n 0 8p
  wrdata gain_twotone_{$code}.dat v(rfout) v(xdut.gain_out) v(gain_in)
end
rusage all
.endc
.end
