* MODES
* Enabled and in high gain. The low-gain rows set gain_lo in the decks that they run.
.param en=1 gain_lo=0
VEN en 0 {vdd*en}
VGLO gain_lo 0 {vdd*gain_lo}
