pommel-front block map, buffer two-tone from the gain stage's output impedance
.include circuits/gain_stage.spice
.include benches/model_blocks.inc
.include benches/rails.inc
.include benches/reference.inc
.include benches/modes.inc
.include benches/trim.inc

* GAIN STAGE OUTPUT AS A NORTON SOURCE
ITONE1 0 buffer_in dc 0 sin(0 {norton_amp} 3.95e9)
ITONE2 0 buffer_in dc 0 sin(0 {norton_amp} 4.05e9)
Rsource buffer_in 0 {source_r}
Lsource buffer_in 0 {source_l}
Csource buffer_in 0 {source_c}

* The gain stage sits quiet with its input grounded and keeps the rails' DC as in the LNA.
Xdut 0 gain_out buffer_in rfout vdd_pin 0 iref trim0 trim1 trim2 trim3 en gain_lo gain_split other={cg_current}
RLOAD rfout 0 50

* Step and integration as in benches/twotone.sp
.option reltol=1e-5 method=trap trtol=1e7 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(rfout) v(buffer_in)
tran 8p 25n 0 8p
wrdata buffer_twotone.dat v(rfout) v(buffer_in)
rusage all
.endc
.end
