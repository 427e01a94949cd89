* ptap_seg.spice    straight p+ substrate tap of a guard ring
* ---------------------------------------------------------------------------

.subckt ptap_seg VSS
.ends
