* ==========================================================================
* ls_tmux.spice   input and test switches with break-before-make
* ==========================================================================

* --------------------------------------------------------------------------
* Gate driver with interlock
* --------------------------------------------------------------------------
* GATE rises only while REQB is low and PARTNER has been low for a while.
* The detector trips near one NMOS threshold, which is above the 0.3 V
* target, so its output charges slowly into xcdly. The partner gate falls
* far below 0.3 V in that time. Every falling path stays fast.
.subckt ls_tmux_drv VSW VSSA REQB PARTNER GATE

* partner detector
xmdn  det   PARTNER VSSA VSSA sg13_hv_nmos w=2u   l=0.45u ng=1  ; strong, trips near Vth and discharges det at once
xmdp  det   PARTNER VSW  VSW  sg13_hv_pmos w=0.5u l=8u    ng=1  ; weak, sets the rising delay
xcdly det   VSSA    cap_cmim w=8u l=8u                          ; about 100 fF of delay capacitance
xmin  dis   det     VSSA VSSA sg13_hv_nmos w=0.5u l=4u    ng=1  ; long pair limits the crowbar current while det ramps
xmip  dis   det     VSW  VSW  sg13_hv_pmos w=0.5u l=2u    ng=1  ; same, a few uA at the crossing

* NOR driver
xmnr  GATE  REQB    VSSA VSSA sg13_hv_nmos w=4u   l=0.45u ng=1  ; turns the switch off within a few ns
xmnd  GATE  dis     VSSA VSSA sg13_hv_nmos w=4u   l=0.45u ng=1  ; as xmnr
xmpr  mid   REQB    VSW  VSW  sg13_hv_pmos w=1u   l=2u    ng=1  ; weak series pull-up, a slow rise keeps the VSW step small
xmpd  GATE  dis     mid  VSW  sg13_hv_pmos w=1u   l=2u    ng=1  ; same as xmpr
.ends


.subckt ls_tmux VDDA VSSA VSW INP INN LP LN ATEST_IN OUT ATEST NORM_P NORM_PB NORM_N NORM_NB TEST_P TEST_PB TEST_N TEST_NB TBUS TBUSB

* --------------------------------------------------------------------------
* Input and test switches
* --------------------------------------------------------------------------
xsn_p  INP      gsn_p LP VSSA sg13_hv_nmos w=600u l=0.45u ng=30  ; at most 10 ohm with the gate at VSW, VDDA 3.0 V, 125 C
xsn_n  INN      gsn_n LN VSSA sg13_hv_nmos w=600u l=0.45u ng=30  ; same as xsn_p
xst_p  ATEST_IN gst_p LP VSSA sg13_hv_nmos w=36u  l=0.45u ng=4   ; W/L 80, about 100 ohm, kept small for off leakage
xst_n  ATEST_IN gst_n LN VSSA sg13_hv_nmos w=36u  l=0.45u ng=4   ; same as xst_p

* --------------------------------------------------------------------------
* Interlocked gate drivers
* --------------------------------------------------------------------------
xdsn_p VSW VSSA NORM_PB gst_p gsn_p ls_tmux_drv
xdst_p VSW VSSA TEST_PB gsn_p gst_p ls_tmux_drv
xdsn_n VSW VSSA NORM_NB gst_n gsn_n ls_tmux_drv
xdst_n VSW VSSA TEST_NB gsn_n gst_n ls_tmux_drv

* --------------------------------------------------------------------------
* Test bus gate
* --------------------------------------------------------------------------
xtb_n  OUT  gtb   ATEST VSSA sg13_hv_nmos w=45u l=0.45u ng=4  ; carries the low half of the OUT range
xtb_p  OUT  gtbb  ATEST VDDA sg13_hv_pmos w=90u l=0.45u ng=8  ; carries the high half against a raised |Vth|
xmgn   gtb  TBUSB VSSA  VSSA sg13_hv_nmos w=2u  l=0.45u ng=1  ; small, the test-bus gate switches only between readings
xmgp   gtb  TBUSB VSW   VSW  sg13_hv_pmos w=4u  l=0.45u ng=1  ; twice the NMOS for hv PMOS mobility
xmgbn  gtbb TBUS  VSSA  VSSA sg13_hv_nmos w=2u  l=0.45u ng=1  ; as xmgn
xmgbp  gtbb TBUS  VSW   VSW  sg13_hv_pmos w=4u  l=0.45u ng=1  ; as xmgp
.ends
