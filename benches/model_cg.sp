pommel-front model fit, CG two-tone into the gain stage's input admittance
.include benches/model_blocks.inc
.include benches/rails.inc

* The tones sit 100 MHz apart, so that a 20 ns window is coherent.
VTONE1 tone1 0 dc 0 sin(0 {tone_emf} 3.95e9)
VTONE2 tone2 tone1 dc 0 sin(0 {tone_emf} 4.05e9)
RSRC tone2 rfin 50
Xdut rfin cg_out vdd_pin 0 iref cg_block other={gain_current}

* GAIN STAGE INPUT, LINEAR
Cblock cg_out load 100p
Rload load 0 {load_r}
Lload load 0 {load_l}
Cload load 0 {load_c}

* Step and integration as in benches/twotone.sp
.option reltol=1e-5 method=trap trtol=1e7 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(cg_out)
tran 8p 25n 0 8p
wrdata cg_twotone.dat v(cg_out)
rusage all
.endc
.end
