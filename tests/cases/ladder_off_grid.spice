* ladder_off_grid.spice : one group strip 1 nm off the 5 nm grid
.subckt ladder_off_grid LP REF VSSA
XRP01A1 LP     p01a1  VSSA rppd w=2u l=69.969u
XRD1 VSSA VSSA VSSA rppd w=2u l=70u
.ends ladder_off_grid
