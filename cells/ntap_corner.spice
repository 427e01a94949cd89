* ntap_corner.spice    corner n+ well tap of a guard ring
* ---------------------------------------------------------------------------

.subckt ntap_corner VDD
.ends
