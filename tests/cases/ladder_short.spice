* ladder_short.spice : on-grid strips, but ladder N stops after its input group
.subckt ladder_short LP LN REF VSSA
XRP01A1 LP     p01a1  VSSA rppd w=2u l=69.970u
XRP01A2 p01a1  p01a2  VSSA rppd w=2u l=69.970u
XRP01A3 p01a2  tp32   VSSA rppd w=2u l=69.970u
XRP01B1 LP     p01b1  VSSA rppd w=2u l=69.970u
XRP01B2 p01b1  p01b2  VSSA rppd w=2u l=69.970u
XRP01B3 p01b2  tp32   VSSA rppd w=2u l=69.970u
XRP01C1 LP     p01c1  VSSA rppd w=2u l=69.970u
XRP01C2 p01c1  p01c2  VSSA rppd w=2u l=69.970u
XRP01C3 p01c2  tp32   VSSA rppd w=2u l=69.970u
XRP02 tp32   tp16   VSSA rppd w=2u l=65.865u   $ 0.94118 unit
XRP03 tp16   p3     VSSA rppd w=2u l=70.000u
XRP04 p3     tp8    VSSA rppd w=2u l=50.710u   $ 0.72549 unit
XRP05 tp8    p5     VSSA rppd w=2u l=70.000u
XRP06 p5     p6     VSSA rppd w=2u l=70.000u
XRP07 p6     tp4    VSSA rppd w=2u l=65.315u   $ 0.93333 unit
XRP08 tp4    p8     VSSA rppd w=2u l=70.000u
XRP09 p8     p9     VSSA rppd w=2u l=70.000u
XRP10 p9     p10    VSSA rppd w=2u l=70.000u
XRP11 p10    p11    VSSA rppd w=2u l=70.000u
XRP12 p11    p12    VSSA rppd w=2u l=70.000u
XRP13 p12    p13    VSSA rppd w=2u l=70.000u
XRP14 p13    p14    VSSA rppd w=2u l=70.000u
XRP15 p14    p15    VSSA rppd w=2u l=70.000u
XRP16 p15    p16    VSSA rppd w=2u l=70.000u
XRP17 p16    p17    VSSA rppd w=2u l=70.000u
XRP18 p17    p18    VSSA rppd w=2u l=70.000u
XRP19 p18    p19    VSSA rppd w=2u l=70.000u
XRP20 p19    p20    VSSA rppd w=2u l=70.000u
XRP21 p20    p21    VSSA rppd w=2u l=70.000u
XRP22 p21    p22    VSSA rppd w=2u l=70.000u
XRP23 p22    p23    VSSA rppd w=2u l=70.000u
XRP24 p23    p24    VSSA rppd w=2u l=70.000u
XRP25 p24    p25    VSSA rppd w=2u l=70.000u
XRP26 p25    p26    VSSA rppd w=2u l=70.000u
XRP27 p26    p27    VSSA rppd w=2u l=70.000u
XRP28 p27    p28    VSSA rppd w=2u l=70.000u
XRP29 p28    p29    VSSA rppd w=2u l=70.000u
XRP30 p29    p30    VSSA rppd w=2u l=70.000u
XRP31 p30    p31    VSSA rppd w=2u l=70.000u
XRP32 p31    p32    VSSA rppd w=2u l=70.000u
XRP33 p32    p33    VSSA rppd w=2u l=70.000u
XRP34 p33    REF    VSSA rppd w=2u l=20.095u   $ 0.40000 unit less 1 kohm
XRN01A1 LN     n01a1  VSSA rppd w=2u l=69.970u
XRN01A2 n01a1  n01a2  VSSA rppd w=2u l=69.970u
XRN01A3 n01a2  tn32   VSSA rppd w=2u l=69.970u
XRN01B1 LN     n01b1  VSSA rppd w=2u l=69.970u
XRN01B2 n01b1  n01b2  VSSA rppd w=2u l=69.970u
XRN01B3 n01b2  tn32   VSSA rppd w=2u l=69.970u
XRN01C1 LN     n01c1  VSSA rppd w=2u l=69.970u
XRN01C2 n01c1  n01c2  VSSA rppd w=2u l=69.970u
XRN01C3 n01c2  tn32   VSSA rppd w=2u l=69.970u
XRD1 VSSA VSSA VSSA rppd w=2u l=70u
XRD2 VSSA VSSA VSSA rppd w=2u l=70u
XRD3 VSSA VSSA VSSA rppd w=2u l=70u
XRD4 VSSA VSSA VSSA rppd w=2u l=70u
XRDB VSSA VSSA VSSA rppd w=2u l=7.465u
.ends ladder_short
