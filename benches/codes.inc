* Typical codes, found by the tt trim search and by centring Q over the three corners
.param fc_typ=32 qc_typ=7
