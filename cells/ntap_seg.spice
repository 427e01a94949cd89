* ntap_seg.spice    straight n+ well tap of a guard ring
* ---------------------------------------------------------------------------

.subckt ntap_seg VDD
.ends
