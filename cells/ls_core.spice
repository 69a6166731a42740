* ==========================================================================
* ls_core.spice : input pair, folded cascode, gain ladders, Kelvin taps
* ==========================================================================
.subckt ls_core VDDA VSSA VSW LP LN REF OUT T4B T8B T16B T32B v1 vbp vbn vbpc vbnc

* --------------------------------------------------------------------------
* Tail and input pair
* --------------------------------------------------------------------------
* tail: six vbp units in one device, 30 uA
XMT  cs   vbp  VDDA VDDA sg13_hv_pmos w=24u l=2u ng=6
* pair: 200u/2.5u gives 500 um2 a side for about 0.35 mV sigma; n-well at
* VDDA keeps the sources near 0.8 V with the gates at -0.19 V
XM1  fa   gp   cs   VDDA sg13_hv_pmos w=200u l=2.5u ng=20
XM2  fb   gn   cs   VDDA sg13_hv_pmos w=200u l=2.5u ng=20

* --------------------------------------------------------------------------
* Folding sinks and cascodes
* --------------------------------------------------------------------------
* sinks: four vbn units of 14u/16.8u a side, 20 uA at Vov near 0.3 V,
* 940 um2; gm_n / gm_p near 0.55 keeps their offset share near 0.2 mV
XM3  fa   vbn  VSSA VSSA sg13_hv_nmos w=56u l=16.8u ng=4
XM4  fb   vbn  VSSA VSSA sg13_hv_nmos w=56u l=16.8u ng=4
* cascodes: vbnc units at W/L 20, whose small Vdsat keeps XM5 above the
* 50 mV Vds margin at ff_hot with OUT at 2.2 V. L is 4u because their
* drains sit 1.5 V apart (v1 against md): at 1u the DIBL moved fa from fb
* by 11 mV, and the sinks' output conductance turned that into 39 uV of
* systematic offset at ff_hot.
XM5  v1   vbnc fa   VSSA sg13_hv_nmos w=80u l=4u ng=8
XM6  md   vbnc fb   VSSA sg13_hv_nmos w=80u l=4u ng=8

* --------------------------------------------------------------------------
* PMOS cascode mirror
* --------------------------------------------------------------------------
* mirror: 300 um2 a side, it adds little offset at 5 uA
XM7  ma   md   VDDA VDDA sg13_hv_pmos w=20u l=15u ng=2
XM8  mb   md   VDDA VDDA sg13_hv_pmos w=20u l=15u ng=2
* cascodes: vbpc units; md is the low-voltage diode of the mirror
XM9  md   vbpc mb   VDDA sg13_hv_pmos w=10u l=2u
XM10 v1   vbpc ma   VDDA sg13_hv_pmos w=10u l=2u

* --------------------------------------------------------------------------
* Kelvin tap switches
* --------------------------------------------------------------------------
* Each tap reaches its OTA gate through two halves in series, A on the tap
* side and B on the gate side. An off half holds its gate on its own outer
* terminal, so whichever way the voltage across the pair points, the half
* facing the lower terminal sits at Vgs = 0. A single switch with its gate
* at VSSA leaks 0.1 uA at ff_hot from a tap at -0.4 V, and one with its gate
* on the tap leaks from every tap above the gate node; both currents flow
* through the selected tap and shift the OTA input.
* Halves are 4u/2u (W/L 2), a few kohm in all with the gate at VSW, so the
* lead capacitor's pole through the switch stays above 1 MHz at gain 32.
* The T keeps their off leakage small whatever their width.
XSP32A tp32 gap32 mp32  VSSA sg13_hv_nmos w=4u l=2u
XSP32B mp32 gbp32 gp    VSSA sg13_hv_nmos w=4u l=2u
XSP16A tp16 gap16 mp16  VSSA sg13_hv_nmos w=4u l=2u
XSP16B mp16 gbp16 gp    VSSA sg13_hv_nmos w=4u l=2u
XSP8A tp8  gap8  mp8   VSSA sg13_hv_nmos w=4u l=2u
XSP8B mp8  gbp8  gp    VSSA sg13_hv_nmos w=4u l=2u
XSP4A tp4  gap4  mp4   VSSA sg13_hv_nmos w=4u l=2u
XSP4B mp4  gbp4  gp    VSSA sg13_hv_nmos w=4u l=2u
XSN32A tn32 gan32 mn32  VSSA sg13_hv_nmos w=4u l=2u
XSN32B mn32 gbn32 gn    VSSA sg13_hv_nmos w=4u l=2u
XSN16A tn16 gan16 mn16  VSSA sg13_hv_nmos w=4u l=2u
XSN16B mn16 gbn16 gn    VSSA sg13_hv_nmos w=4u l=2u
XSN8A tn8  gan8  mn8   VSSA sg13_hv_nmos w=4u l=2u
XSN8B mn8  gbn8  gn    VSSA sg13_hv_nmos w=4u l=2u
XSN4A tn4  gan4  mn4   VSSA sg13_hv_nmos w=4u l=2u
XSN4B mn4  gbn4  gn    VSSA sg13_hv_nmos w=4u l=2u

* --------------------------------------------------------------------------
* Tap gate drivers
* --------------------------------------------------------------------------
* Inverters from VSW down to the outer terminal of their half. The clamps
* carry gate charge only: minimum width, and long so that the clamp of a
* selected half leaks little from VSW into a gate node below ground.
* The pull-ups are small because they only charge about 30 fF.
XDP32A gap32 T32B VSW  VDDA sg13_hv_pmos w=0.5u l=1u
XCP32A gap32 T32B tp32 VSSA sg13_hv_nmos w=0.3u l=4u
XDP32B gbp32 T32B VSW  VDDA sg13_hv_pmos w=0.5u l=1u
XCP32B gbp32 T32B gp   VSSA sg13_hv_nmos w=0.3u l=4u
XDP16A gap16 T16B VSW  VDDA sg13_hv_pmos w=0.5u l=1u
XCP16A gap16 T16B tp16 VSSA sg13_hv_nmos w=0.3u l=4u
XDP16B gbp16 T16B VSW  VDDA sg13_hv_pmos w=0.5u l=1u
XCP16B gbp16 T16B gp   VSSA sg13_hv_nmos w=0.3u l=4u
XDP8A gap8  T8B VSW  VDDA sg13_hv_pmos w=0.5u l=1u
XCP8A gap8  T8B tp8  VSSA sg13_hv_nmos w=0.3u l=4u
XDP8B gbp8  T8B VSW  VDDA sg13_hv_pmos w=0.5u l=1u
XCP8B gbp8  T8B gp   VSSA sg13_hv_nmos w=0.3u l=4u
XDP4A gap4  T4B VSW  VDDA sg13_hv_pmos w=0.5u l=1u
XCP4A gap4  T4B tp4  VSSA sg13_hv_nmos w=0.3u l=4u
XDP4B gbp4  T4B VSW  VDDA sg13_hv_pmos w=0.5u l=1u
XCP4B gbp4  T4B gp   VSSA sg13_hv_nmos w=0.3u l=4u
XDN32A gan32 T32B VSW  VDDA sg13_hv_pmos w=0.5u l=1u
XCN32A gan32 T32B tn32 VSSA sg13_hv_nmos w=0.3u l=4u
XDN32B gbn32 T32B VSW  VDDA sg13_hv_pmos w=0.5u l=1u
XCN32B gbn32 T32B gn   VSSA sg13_hv_nmos w=0.3u l=4u
XDN16A gan16 T16B VSW  VDDA sg13_hv_pmos w=0.5u l=1u
XCN16A gan16 T16B tn16 VSSA sg13_hv_nmos w=0.3u l=4u
XDN16B gbn16 T16B VSW  VDDA sg13_hv_pmos w=0.5u l=1u
XCN16B gbn16 T16B gn   VSSA sg13_hv_nmos w=0.3u l=4u
XDN8A gan8  T8B VSW  VDDA sg13_hv_pmos w=0.5u l=1u
XCN8A gan8  T8B tn8  VSSA sg13_hv_nmos w=0.3u l=4u
XDN8B gbn8  T8B VSW  VDDA sg13_hv_pmos w=0.5u l=1u
XCN8B gbn8  T8B gn   VSSA sg13_hv_nmos w=0.3u l=4u
XDN4A gan4  T4B VSW  VDDA sg13_hv_pmos w=0.5u l=1u
XCN4A gan4  T4B tn4  VSSA sg13_hv_nmos w=0.3u l=4u
XDN4B gbn4  T4B VSW  VDDA sg13_hv_pmos w=0.5u l=1u
XCN4B gbn4  T4B gn   VSSA sg13_hv_nmos w=0.3u l=4u

* --------------------------------------------------------------------------
* Lead capacitors
* --------------------------------------------------------------------------
* 0.73 pF, set on the extracted core with the 500 um2 pair: cancels the
* tap-node pole at gain 4. At ff_hot with the test bus on, 0.49 pF left
* 61.8 deg and 0.73 pF 69.3 deg.
* Each reaches its gate behind a tap switch, so at gain 32 it adds a pole
* near 1 / (2 pi 33 (R_th + R_sw) C); the few-kohm switches keep it high,
* and 0.86 pF would cost 13% of the gain-32 bandwidth at ss_cold.
XCLN OUT gn cap_cmim w=22u l=22u
XCLP REF gp cap_cmim w=22u l=22u

* ---- ladders: typed out by scripts/gen_ladder.py, do not edit ----
* unit strip 70 um x 2 um = 9080.7 ohm, 33 units a ladder
* P and N strips interleave one by one in the layout row.
* XRP01* and XRN01* are the gain-32 input groups, three strings of three.

* ladder P, LP to REF
XRP01A1 LP     p01a1  VSSA rppd w=2u l=69.970u   $ 1.00000 unit less the switch
XRP01A2 p01a1  p01a2  VSSA rppd w=2u l=69.970u   $ 1.00000 unit less the switch
XRP01A3 p01a2  tp32   VSSA rppd w=2u l=69.970u   $ 1.00000 unit less the switch
XRP01B1 LP     p01b1  VSSA rppd w=2u l=69.970u   $ 1.00000 unit less the switch
XRP01B2 p01b1  p01b2  VSSA rppd w=2u l=69.970u   $ 1.00000 unit less the switch
XRP01B3 p01b2  tp32   VSSA rppd w=2u l=69.970u   $ 1.00000 unit less the switch
XRP01C1 LP     p01c1  VSSA rppd w=2u l=69.970u   $ 1.00000 unit less the switch
XRP01C2 p01c1  p01c2  VSSA rppd w=2u l=69.970u   $ 1.00000 unit less the switch
XRP01C3 p01c2  tp32   VSSA rppd w=2u l=69.970u   $ 1.00000 unit less the switch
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

* ladder N, LN to OUT
XRN01A1 LN     n01a1  VSSA rppd w=2u l=69.970u   $ 1.00000 unit less the switch
XRN01A2 n01a1  n01a2  VSSA rppd w=2u l=69.970u   $ 1.00000 unit less the switch
XRN01A3 n01a2  tn32   VSSA rppd w=2u l=69.970u   $ 1.00000 unit less the switch
XRN01B1 LN     n01b1  VSSA rppd w=2u l=69.970u   $ 1.00000 unit less the switch
XRN01B2 n01b1  n01b2  VSSA rppd w=2u l=69.970u   $ 1.00000 unit less the switch
XRN01B3 n01b2  tn32   VSSA rppd w=2u l=69.970u   $ 1.00000 unit less the switch
XRN01C1 LN     n01c1  VSSA rppd w=2u l=69.970u   $ 1.00000 unit less the switch
XRN01C2 n01c1  n01c2  VSSA rppd w=2u l=69.970u   $ 1.00000 unit less the switch
XRN01C3 n01c2  tn32   VSSA rppd w=2u l=69.970u   $ 1.00000 unit less the switch
XRN02 tn32   tn16   VSSA rppd w=2u l=65.865u   $ 0.94118 unit
XRN03 tn16   n3     VSSA rppd w=2u l=70.000u
XRN04 n3     tn8    VSSA rppd w=2u l=50.710u   $ 0.72549 unit
XRN05 tn8    n5     VSSA rppd w=2u l=70.000u
XRN06 n5     n6     VSSA rppd w=2u l=70.000u
XRN07 n6     tn4    VSSA rppd w=2u l=65.315u   $ 0.93333 unit
XRN08 tn4    n8     VSSA rppd w=2u l=70.000u
XRN09 n8     n9     VSSA rppd w=2u l=70.000u
XRN10 n9     n10    VSSA rppd w=2u l=70.000u
XRN11 n10    n11    VSSA rppd w=2u l=70.000u
XRN12 n11    n12    VSSA rppd w=2u l=70.000u
XRN13 n12    n13    VSSA rppd w=2u l=70.000u
XRN14 n13    n14    VSSA rppd w=2u l=70.000u
XRN15 n14    n15    VSSA rppd w=2u l=70.000u
XRN16 n15    n16    VSSA rppd w=2u l=70.000u
XRN17 n16    n17    VSSA rppd w=2u l=70.000u
XRN18 n17    n18    VSSA rppd w=2u l=70.000u
XRN19 n18    n19    VSSA rppd w=2u l=70.000u
XRN20 n19    n20    VSSA rppd w=2u l=70.000u
XRN21 n20    n21    VSSA rppd w=2u l=70.000u
XRN22 n21    n22    VSSA rppd w=2u l=70.000u
XRN23 n22    n23    VSSA rppd w=2u l=70.000u
XRN24 n23    n24    VSSA rppd w=2u l=70.000u
XRN25 n24    n25    VSSA rppd w=2u l=70.000u
XRN26 n25    n26    VSSA rppd w=2u l=70.000u
XRN27 n26    n27    VSSA rppd w=2u l=70.000u
XRN28 n27    n28    VSSA rppd w=2u l=70.000u
XRN29 n28    n29    VSSA rppd w=2u l=70.000u
XRN30 n29    n30    VSSA rppd w=2u l=70.000u
XRN31 n30    n31    VSSA rppd w=2u l=70.000u
XRN32 n31    n32    VSSA rppd w=2u l=70.000u
XRN33 n32    n33    VSSA rppd w=2u l=70.000u
XRN34 n33    n34    VSSA rppd w=2u l=20.095u   $ 0.40000 unit less 1 kohm
XRNB  n34    OUT    VSSA rppd w=2u l=7.465u   $ balance for REF's 1 kohm source

* dummies, two at each end of the row, and ladder P's place of XRNB
XRD1 VSSA VSSA VSSA rppd w=2u l=70u
XRD2 VSSA VSSA VSSA rppd w=2u l=70u
XRD3 VSSA VSSA VSSA rppd w=2u l=70u
XRD4 VSSA VSSA VSSA rppd w=2u l=70u
XRDB VSSA VSSA VSSA rppd w=2u l=7.465u   $ same as XRNB
* ---- end of ladders ----

.ends ls_core
