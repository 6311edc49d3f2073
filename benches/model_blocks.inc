* LNA SPLIT AT THE CG OUTPUT
* Each side keeps the top's rails, and a DC sink on vddf stands for the current that
* the other side draws through XRf, so that both sides see the top's vddf.

.subckt cg_block rfin out vdd vss iref en gain_lo other=0
XRf vdd vddf vss rsil w=20u l=14u
XCf vddf vss cap_cmim w=200u l=200u
Iother vddf vss {other}
Xcg rfin out vb_cg vddf vss gain_lo cg_stage
Xbias iref vb_cg vb_main vb_cas vn vdd vss en bias
.ends cg_block

* GAIN STAGE AND BUFFER
* The buffer's input has its own pin, so that the gain stage and the buffer can each be
* driven or loaded alone while both keep the rails' DC of the LNA. gain_block ties it to
* the gain stage's output.
.subckt gain_split in gain_out buffer_in rfout vdd vss iref trim0 trim1 trim2 trim3 en gain_lo other=0
XRdec vdd dec vss rsil w=10u l=4u
XCdec dec vss cap_cmim w=160u l=160u
XRf vdd vddf vss rsil w=20u l=14u
XCf vddf vss cap_cmim w=200u l=200u
Iother vddf vss {other}
Xgain in gain_out vb_main vb_cas rep vddf vss gain_lo gain_stage
Xbuf buffer_in rfout vn vdd vss en buffer
Xdac rep vn trim0 trim1 trim2 trim3 vdd vss en trim_dac
Xbias iref vb_cg vb_main vb_cas vn vdd vss en bias
.ends gain_split

.subckt gain_block in rfout vdd vss iref trim0 trim1 trim2 trim3 en gain_lo other=0
Xsplit in gain_out gain_out rfout vdd vss iref trim0 trim1 trim2 trim3 en gain_lo gain_split other={other}
.ends gain_block

* LNA TOP WITH AMMETERS
* The top of circuits/lna.spice with zero-volt sources in the DAC output and in both
* branches of vddf.
.subckt lna_probe rfin rfout vdd vss iref trim0 trim1 trim2 trim3 en gain_lo
XRdec vdd dec vss rsil w=10u l=4u
XCdec dec vss cap_cmim w=160u l=160u
XRf vdd vddf vss rsil w=20u l=14u
XCf vddf vss cap_cmim w=200u l=200u
Vcgf vddf vddf_cg dc 0
Vgainf vddf vddf_gain dc 0
Vrep rep_dac rep dc 0
Xcg rfin cg_out vb_cg vddf_cg vss gain_lo cg_stage
Xgain cg_out gain_out vb_main vb_cas rep vddf_gain vss gain_lo gain_stage
Xbuf gain_out rfout vn vdd vss en buffer
Xdac rep_dac vn trim0 trim1 trim2 trim3 vdd vss en trim_dac
Xbias iref vb_cg vb_main vb_cas vn vdd vss en bias
.ends lna_probe

* REFERENCE FEED OF THE MODEL
* The model's benches run without the kit, so they take this source in place of the
* PMOS mirror of benches/reference.inc. It gives 100 uA until the pin comes within about
* 50 mV of the rail, so the feed stops when the model opens its pin, as the mirror's does.
* The capacitor stands for the mirror's drain. Without it the pin has no state, and the
* transient fails at the step of en.
.subckt model_reference vdd iref
Bfeed vdd iref i=100u*tanh(v(vdd, iref)/25m)
Cdrain iref 0 1p
.ends model_reference
