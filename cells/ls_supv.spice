* ==========================================================================
* ls_supv.spice : supply supervisor and enable
* ==========================================================================
* Each of the three comparators ends in a fault node that is high on a fault
* and pulled up by a strip alone, and ENA is their NOR. Strips and not
* mirrored PMOS loads, for two reasons. Under gmin stepping a PMOS diode node
* sinks its own gmin current, so mirrored loads grew with gmin and read a
* fault half-way through, and the whole circuit's operating point failed in
* the jump. A long PMOS load with its gate on VSSA has no such fault but
* about 1 pF of gate, whose channel charge pulled the fault nodes below VSSA
* on a 10 us ramp and let ENA through. A strip holds its node at VDDA from
* 0 V up, draws only while its comparator pulls, and grows with nothing.
.subckt ls_supv VDDA VSSA VDDD EN ENA ENAB VDDD_OK

* --------------------------------------------------------------------------
* VDDA under-voltage comparator
* --------------------------------------------------------------------------
* xmp compares I Ra against its own Vsg at the current of xmsk, which
* mirrors the divider's current, so a gmin-loaded ntap only reads VDDA
* higher. It runs near 1 uA per square at the trip, where its Vsg spreads
* least over the corners for the current. Shorting xrh once VDDA is good
* raises I Ra by about 7% and gives the hysteresis.
xra   VDDA ntap  VSSA rhigh w=0.5u l=100u b=38          ; 39 segments, about 11.5 MOhm
xrb   ntap nb    VSSA rhigh w=0.5u l=100u b=35          ; 36 segments, sets the trip near 2.4 V at tt
xrh   nb   nd    VSSA rhigh w=0.5u l=100u b=5           ; 6 segments, shorted while VDDA is good
xmhy  nb   guv   nd   VSSA sg13_hv_nmos w=1u   l=1u    ; a few kOhm against 1.8 MOhm
xmd   nd   nd    VSSA VSSA sg13_hv_nmos w=2u   l=10u   ; divider's diode, twice the sink
xmsk  guv  nd    VSSA VSSA sg13_hv_nmos w=1u   l=10u   ; sink at half the divider current, about 40 nA
xmp   guv  ntap  VDDA VDDA sg13_hv_pmos w=0.5u l=10u   ; W/L 0.05, about 1 uA per square at the trip
xcguv guv  VSSA  cap_cmim w=6u l=6u                     ; holds guv low while VDDA ramps
xmf   fuv  guv   VSSA VSSA sg13_hv_nmos w=1u   l=4u    ; long, so its leakage never beats the strip
xlf   VDDA fuv   VSSA rhigh w=0.5u l=100u b=135         ; 136 segments, about 40 MOhm, 80 nA while good

* --------------------------------------------------------------------------
* VDDD-good comparator
* --------------------------------------------------------------------------
* xm2 pulls fvd against about 12.6 MOhm of strip. The strip falls with
* process and temperature as Vth does, so the rising trip stays within
* 0.83 to 0.89 V at tt, ss_cold and ff_hot. xm2b joins once VDDD is good and gives the hysteresis. It sits
* on the pull-down side, so that a VDDD loss is not slowed: fvd then rises
* through the strip alone, and the strip's own capacitance sets the delay
* (0.4 to 1.5 us from VDDD passing 0.7 V to ENA falling). fvd carries no
* capacitor to VDDA, because with one the delay was 8 to 23 us.
xm2   fvd  VDDD  VSSA VSSA sg13_hv_nmos w=0.5u l=10u   ; W/L 0.05 sets the rising trip near 0.85 V at tt
xm2b  fvd  VDDD  hy2  VSSA sg13_hv_nmos w=0.5u l=10u   ; same again while VDDD is good
xms2  hy2  dgood VSSA VSSA sg13_hv_nmos w=1u   l=1u    ; its switch, kOhm against MOhm
xl2   VDDA fvd   VSSA rhigh w=0.5u l=100u b=41          ; 42 segments, about 12.6 MOhm, short for speed
xi2n  dgood fvd  VSSA VSSA sg13_hv_nmos w=0.5u l=2u    ; long pair limits the crowbar while fvd moves
xi2p  dgood fvd  VDDA VDDA sg13_hv_pmos w=0.5u l=2u    ; same

* --------------------------------------------------------------------------
* EN input
* --------------------------------------------------------------------------
* The series device opens the input while VDDD is not good, so EN reads
* low without VDDD whatever the pin does.
xm3   fen  EN    ns3  VSSA sg13_hv_nmos w=2u   l=2u    ; W/L 1, trips near 0.6 V, well inside 0 to 1.08 V
xms3  ns3  dgood VSSA VSSA sg13_hv_nmos w=2u   l=1u    ; series gate from VDDD-good
xl3   VDDA fen   VSSA rhigh w=0.5u l=100u b=50          ; 51 segments, about 15 MOhm

* --------------------------------------------------------------------------
* Fault nodes follow VDDA on a ramp
* --------------------------------------------------------------------------
* The strips and their substrate capacitance would let a fault node lag a
* 10 us ramp by 0.5 V, enough for the NOR to pass ENA at VDDA 1.3 V. The
* under-voltage node holds ENA low until the trip, and fvd's shorter strip
* keeps up with the ramp after it.
xcfuv VDDA fuv   cap_cmim w=15u l=15u                   ; about 0.3 pF, above the strip's own
xcfen VDDA fen   cap_cmim w=15u l=15u                   ; same

* --------------------------------------------------------------------------
* Enable, high only while all three hold
* --------------------------------------------------------------------------
* The NMOS are strong and the PMOS stack weak, so a fault node pulls ENA
* low from about one threshold, well before it reaches VDDA / 2.
xno1  ENA  fuv   VSSA VSSA sg13_hv_nmos w=4u   l=0.45u ; NOR3, any one fault pulls ENA low
xno2  ENA  fvd   VSSA VSSA sg13_hv_nmos w=8u   l=0.45u ; twice the others, the VDDD-loss path is the one timed
xno3  ENA  fen   VSSA VSSA sg13_hv_nmos w=4u   l=0.45u ; same
xnp1  ENA  fuv   np1  VDDA sg13_hv_pmos w=2u   l=1u    ; weak stack, still lifts ENA and its 0.6 pF in 0.1 us
xnp2  np1  fvd   np2  VDDA sg13_hv_pmos w=2u   l=1u    ; same
xnp3  np2  fen   VDDA VDDA sg13_hv_pmos w=2u   l=1u    ; same
xen   ENAB ENA   VSSA VSSA sg13_hv_nmos w=2u   l=0.45u ; ENAB drives the power-down devices of every block
xep   ENAB ENA   VDDA VDDA sg13_hv_pmos w=4u   l=0.45u ; twice the NMOS for hv PMOS mobility

* Below one threshold no device drives ENA or ENAB. The capacitors keep
* ENA at VSSA and ENAB with VDDA there, so the header stays off.
xcena ENA  VSSA  cap_cmim w=15u l=15u                   ; about 0.3 pF
xcenb VDDA ENAB  cap_cmim w=15u l=15u                   ; same

* --------------------------------------------------------------------------
* VDDD-good to the VDDD domain
* --------------------------------------------------------------------------
* VDDD_OK must read low with VDDD up and VDDA absent, so that a controller
* powered first is held in reset until the supervisor runs. Its pull-up is
* therefore an NMOS from VDDD with its gate on dgood, off without VDDA, and a
* long NMOS on VDDD keeps the output low then. A PMOS pull-up from VDDD with
* its gate in the VDDA domain passed VDDD whenever VDDA was absent.
xdgbn dgoodb dgood VSSA VSSA sg13_hv_nmos w=0.5u l=1u  ; small, drives one gate
xdgbp dgoodb dgood VDDA VDDA sg13_hv_pmos w=0.5u l=1u  ; same
xoku  VDDD dgood VDDD_OK VSSA sg13_hv_nmos w=1u l=0.45u   ; gate at VDDA level, passes all of VDDD
xokn  VDDD_OK dgoodb VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ; strong low while VDDA is up
xokk  VDDD_OK VDDD VSSA VSSA sg13_hv_nmos w=0.5u l=200u   ; keeper, about 40 nA against the pull-up

.ends ls_supv
