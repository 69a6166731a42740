* ==========================================================================
* ls_ota2.spice : common-source output stage with Miller compensation
* ==========================================================================
.subckt ls_ota2 VDDA VSSA v1 OUT vbp

* source: twenty vbp units, 100 uA; it also feeds the load and ladder N
XM12 OUT vbp  VDDA VDDA sg13_hv_pmos w=80u l=2u ng=20
* driver: gm near 0.7 mS keeps the output pole above 4x crossover
* with the 15 pF that OUT sees when the test bus is on
XM11 OUT v1   VSSA VSSA sg13_hv_nmos w=40u l=1u ng=4

* Miller capacitor and nulling resistor
* 3 pF sets GBW near 6 MHz with the pair's 120 uS
XCC  cz  v1   cap_cmim w=45u l=45u
* 7.8 kohm puts the zero near the output pole at 15 pF
XRZ  OUT cz   VSSA rppd w=2u l=60u

.ends ls_ota2
