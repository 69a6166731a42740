* ladder_caps_unequal.spice : lead capacitors of two sizes
.subckt ladder_caps_unequal OUT REF gn gp
XCLN OUT gn cap_cmim w=18u l=18u
XCLP REF gp cap_cmim w=18u l=17.5u
.ends ladder_caps_unequal
