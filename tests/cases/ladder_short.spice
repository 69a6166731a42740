* ladder_short.spice : on-grid strips, but ladder N stops after its first strip
.subckt ladder_short LP LN VSSA
XRP01 LP     tp32   VSSA rppd w=2u l=69.970u
XRN01 LN     tn32   VSSA rppd w=2u l=69.970u
XRD1 VSSA VSSA VSSA rppd w=2u l=70u
.ends ladder_short
