pommel-front two-tone floor on the LNA's own passive networks
* The input match, CG tank, ripple trap, coupling and output L-match in cascade,
* with no device between them, so every IM3 line here is numerical.
.include circuits/lumped_inductor.spice

VTONE1 tone1 0 dc 0 sin(0 0.02 3.99e9)
VTONE2 tone2 tone1 dc 0 sin(0 0.02 4.01e9)
RSRC tone2 rfin 50

* INPUT MATCH
XCin rfin src cap_cmim w=77u l=77u
XLs src 0 lumped_inductor l=10n

* CG TANK
RCG src tank 30
XL1 tank 0 lumped_inductor l=2.8n
XR1 tank 0 0 rsil w=2u l=300u

* RIPPLE TRAP AND COUPLING
XCs tank hp cap_cmim w=44u l=44u
XLh hp 0 lumped_inductor l=3.8n
XCc4 hp gate cap_cmim w=79u l=79u
RG gate src4 11

* SINK CHOKE, OUTPUT L-MATCH AND RIPPLE HIGH-PASS
XLch src4 sink lumped_inductor l=3n
XCx sink 0 cap_cmim w=82u l=82u
XCout src4 lmatch cap_cmim w=52u l=52u
XLout lmatch 0 lumped_inductor l=4n
XCr lmatch rfout cap_cmim w=45u l=45u
XLr rfout 0 lumped_inductor l=6n
RLOAD rfout 0 50

* Step and integration as in benches/twotone.sp
.option reltol=1e-5 method=trap trtol=1e7 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(rfout)
tran 8p 110n 0 8p
wrdata twotone.dat v(rfout)
rusage all
.endc
.end
