* ptap_corner.spice    corner p+ substrate tap of a guard ring
* ---------------------------------------------------------------------------

.subckt ptap_corner VSS
.ends
