pommel-front model fit, CG two-tone into the gain stage's input admittance
.include benches/model_blocks.inc
.include benches/rails.inc
.include benches/reference.inc
.include benches/modes.inc

* TONES AND STEP
* The tones sit 100 MHz apart, so that a 20 ns window is coherent. The run settles for
* 5 ns before the window. The low-gain fit sets other tones and another step.
.param tone_low=3.95e9 tone_high=4.05e9 tran_step=8p tran_stop=25n
.csparam tran_step={tran_step}
.csparam tran_stop={tran_stop}
VTONE1 tone1 0 dc 0 sin(0 {tone_emf} {tone_low})
VTONE2 tone2 tone1 dc 0 sin(0 {tone_emf} {tone_high})
RSRC tone2 rfin 50
Xdut rfin cg_out vdd_pin 0 iref en gain_lo cg_block other={gain_current}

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
tran $&tran_step $&tran_stop 0 $&tran_step
wrdata cg_twotone.dat v(cg_out)
rusage all
.endc
.end
