* REFERENCE FEED
* The reference reaches the iref pin through a PMOS mirror on the chip's rail, so an
* open pin stops the feed as it would on the chip. The mirror's input branch belongs
* to the reference generator and runs from a copy of the pin voltage, outside i(VDD).
EREF ref_rail 0 vdd_pin 0 1
IREFIN ref_diode 0 100u
XPRD ref_diode ref_diode ref_rail ref_rail sg13_lv_pmos w=16u l=2u ng=4
XPRO iref_feed ref_diode vdd_pin vdd_pin sg13_lv_pmos w=16u l=2u ng=4
VPIN iref_feed iref 0  ; senses the current into the pin
.nodeset v(iref)=0.45 v(xdut.vn)=0.45
