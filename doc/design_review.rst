==========================================
ledgersense design review
==========================================

1 Findings on the plan
======================

The plan was broken by working concrete cases through it before any circuit
existed. The table below keeps each finding in short form: the case that fails,
its severity, the fix that the circuit carries (or the reason for none) and the
bench or run that covers it. Every figure quoted here is from the schematic.
Figures of the locked and project rows come from ``signoff run
signoff/ledgersense.toml`` (README, section 3). The block figures (Sn and St
resistance, St leakage, interlock gap, shifter margin) come from block
testbenches of ls_tmux and ls_lshift that were run once while sizing. These
testbenches are not kept in the repository, so CI does not repeat them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gain 32: an input switch of about 130 Ω in series with the 9.1 kΩ input
       leg reads the gain 1.4% low, and more at high V_cm and when hot.
     - high
     - Sn is 600u/0.45u (ng=30), at most 10 Ω with its gate at VSW, VDDA 3.0 V
       and 125 C, and 2.6 Ω at tt (model card). The strips of each ladder's
       gain-32 input group are shortened by the typical 4 Ω. St is sized by
       its leakage instead (case S2 below), because it carries only the 4 µA
       ladder current in test mode.
     - gain bench at every corner, with the gain swept over V_cm
       (row gain_error_vcm)
   * - R2
     - Gain 32 offset: sinks near weak inversion with folding nodes at 0.2 V
       push the offset sigma to 1.02 mV.
     - high
     - Pair n-well at VDDA, folding nodes near 0.5 V, pair 200u/2.5u
       (500 µm² a side, R19), sinks 56u/16.8u in strong inversion, mirror
       20u/15u (300 µm² a side).
     - offset bench, 30 samples at every corner; the pair's Vsd margin with
       its gates at -0.19 V (row pair_vsd_margin)
   * - R3
     - FORCE returns ladder P's current through ATEST_IN's 100 Ω and ladder
       N's through INN's 1 Ω, so an offset read under FORCE is 0.4 mV off.
     - high
     - The offset is read under SHORT, where both ladders share ATEST_IN.
       FORCE serves only the gain slope.
     - testmode bench (SHORT) at every corner; FORCE slope checked in the
       system bench; the test program is not built yet
   * - R4
     - Gain 4, ff_hot: the 48 kΩ tap node with 0.6 to 0.7 pF gives a pole
       near 4 MHz and the phase margin falls to 52 to 59°.
     - medium
     - R_T is 300 kΩ (33 units of 9.08 kΩ). Lead capacitors of 0.73 pF from
       OUT to the (-) gate and REF to the (+) gate, tuned on the extracted
       core (failures F9 and F19).
     - stability bench at every corner (row pm_g4)
   * - R5
     - Gain 4 with TBUS on: OUT sees 15 pF and the phase margin drops to
       about 42°.
     - medium
     - Second stage sized for 15 pF (100 µA, driver 24u/1u with gm near
       0.55 mS at ss_cold), 4.5 pF Miller capacitor, nulling resistor placing
       the zero near the output pole.
     - stability bench with the test bus on (row pm_g4_tbus)
   * - R6
     - VDDA at 3.6 V and INP at -0.45 V put 4.05 V across an input switch's
       gate oxide.
     - medium
     - Every switch gate swings to VSW, a rail 0.46 to 0.62 V below VDDA
       from ls_lshift. It is a copy of the reference current through two
       rppd strips from VDDA, with no feedback loop (failures F8).
     - system bench prints the worst switch Vgs and Vgd, the halves of the
       T-switches included (row switch_oxide)
   * - R7
     - Gain 4, 125 C, V_cm -0.2 V: an unselected tap at -0.4 V leaks into
       the selected tap through a switch with its gate at 0 V.
     - medium
     - Each tap switch is a T of two 4u/2u halves (R15), and an off half
       holds its gate on its own outer terminal. See failures F1 and F2.
     - leakage case in the gain bench (row gain_error_tap_leak)
   * - R8
     - RST_N mid-frame or a short frame switches Sn on and St off at once,
       tying ATEST_IN to INP for 7 to 20 ns.
     - medium
     - Interlock in ls_tmux: a gate rises only after its partner's gate has
       stayed below one NMOS threshold through a delay. The smallest gap
       found was 41.6 ns (ls_tmux block run); the system bench
       finds no overlap above 0.3 V at any corner.
     - system bench, overlap above 0.3 V on every mode change
   * - R9
     - ss, -40 C, VDDD 1.08 V, VDDA 3.6 V: the shifter's pull-down works
       against a stronger latch PMOS.
     - medium
     - Shifter pull-downs sized for at least 3x margin. A block run of
       ls_lshift at that point showed 6.7x (schematic).
     - the system bench, run once outside CI at both crossings with
       ``signoff sim signoff/ledgersense.toml system --corner ss_cold --at
       vdd=3.6`` and ``--corner ff_hot --at vdd=3.0``: 0 failures, worst gain
       error 0.080% and 0.088%, worst oxide voltage 3.47 V and 2.96 V, on
       the first cut. Every crossing, passives against transistors
       included, is now run by ``make crossings`` (doc/crossings.md).
   * - R10
     - CMRR stretch: the REF term alone is 79.6 dB, so the worst of 30
       samples is near 72 dB.
     - low
     - None in the first cut; a 1 kΩ rppd at the top of ladder N is the
       lever if the stretch is wanted.
     - cmrr bench, stretch row printed
   * - R11
     - The REF term of the gain error was booked as ε/2.
     - low
     - Budget corrected to ε/(2(1+G)).
     - gain bench

2 Cases from the second review
==============================

Three further cases were found by reading the plan. Each was run at the
smallest scope that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A start-up circuit that injects too little leaves the bias dead. Its
       final current is then leakage, and a time to 95% of that current
       reads 0 µs.
     - high
     - The startup bench takes the final current from a separate operating
       point in the conducting state and prints how far the current at the
       end of each ramp lies from it.
     - row startup_final (at most 5%) at every corner. A copy of ls_bias
       with the injector's gate tied to VSSA was run once outside CI at tt
       and ss_cold, and both startup rows failed there.
   * - S2
     - Normal mode, ff_hot, INP at -0.45 V with ATEST_IN at 0 V: an off St of
       W/L 800 conducts 0.15 to 0.5 mA into LP.
     - medium
     - St was made 36u/0.45u (W/L 80, at most 94 Ω), which still passed
       about 89 µA at ff_hot in this case (ls_tmux block run). Superseded by
       R13: St is now a T-switch that passes 9.1 nA there.
     - system bench, gain 4 with INP at -0.45 V and ATEST_IN at 0 V, inside
       system.gain_err_max_pct
   * - S3
     - A signed error passes a row that has only a maximum.
     - medium
     - gain_err_pct, gain_err_max_pct and dvos_uv are printed as magnitudes,
       and the worst case is picked by magnitude. gain_diff_pct follows the
       same rule when the model bench is built.
     - tests/test_measure_common.py and tests/test_measure_dc.py, with
       negative errors in both orders

3 Review of the first cut and of the drawn core
===============================================

The first cut was placed in a plain deck as a user would place it, with no
hints, its RTL was read, and the plan of the drawn core was read against the
kit's rules. The table below keeps each finding with the run that covers it.
Figures marked extracted come from ``signoff run`` with ls_core simulated
from its Magic extraction; block and plain-deck figures come from runs
outside CI that are named in doc/failures.md.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - A plain deck with no ``.nodeset`` at ff_hot, gain 4: gmin and source
       stepping fail and the transient fallback stops with "timestep too
       small". At ss_cold the point is reached only through the fallback,
       which may leave a state that is not the circuit's own.
     - high
     - The shifter latches run from VDDA, VSW is a strip drop with no
       feedback loop, and the tmux requests come from the latch nodes at
       VDDA level (failures F8). Every ``.nodeset`` is gone but the start-up
       bench's reference point. A run whose log shows the fallback is void.
       The offset and cmrr benches now reach their points by power-up
       (R25).
     - op bench, six fresh points at gains 4 and 8 and V_cm -0.2, 0 and
       0.5 V (row op_fallbacks, 0 at every corner); every bench voids a run
       with the fallback
   * - R13
     - Normal mode, gain 4, ff_hot, INP at -0.45 V, ATEST_IN at 0 V: the off
       St_p, gate at VSSA, passes 88 µA from the ATEST_IN pin into LP.
     - medium
     - St is a T of two 36u/0.45u halves, each off gate clamped to its own
       outer terminal from an inverter of the interlocked drive. The Sn
       detector watches that drive, which falls to VSSA, because an off
       half gate rests on its terminal. The pin current is 9.1 nA there.
     - stleak bench (row st_leak, at most 1 µA at every corner; it also
       prints LP's junction current, 2.9 µA at ff_hot); testmode_offset
   * - R14
     - A drawn ladder with every input-side strip about the centre needs
       about 2.8 mm of link wire per ladder on ladder N's feedback nodes.
     - high
     - Only strips 1 to 7 alternate about the centre. Strips 8 to 20 run
       outward to one side and 21 to 34 to the other, joined by one
       crossing link. Ladder N's feedback nets carry about 0.38 mm of
       Metal2 and Metal3, a little above the 0.3 mm aimed at.
     - pm_g4 of signoff/ls_core.toml and pm_g4_tbus, extracted
   * - R15
     - Gain 32, ss_cold: the lead capacitor reaches the gate behind a tap
       switch of W/L 0.1, which puts a pole near 450 kHz into the loop.
     - medium
     - Tap-switch halves are 4u/2u (W/L 2). The lead capacitors were tuned
       again on the extracted core, to 0.49 pF (failures F9) and then to
       0.73 pF with the larger pair (F19).
     - bw_g32 and pm_g4 on the extracted core
   * - R16
     - Four partial strips are off the 5 nm grid, which the rppd PCell draws
       unsnapped.
     - medium
     - scripts/gen_ladder.py rounds every length to 0.005 µm, and
       layout/ls_core.py refuses a length off that grid.
     - drc of signoff/ls_core.toml; tests/test_ls_core_layout.py
   * - R17
     - No row shows the promised output range, so a stage that compresses
       near a rail at one corner passes.
     - medium
     - Nonlinearity bench at gain 32 over ± 0.95 of full scale, against
       the least-squares line.
     - row nonlinearity_g32, at most 0.02% of full scale at every corner
   * - R18
     - The controller's mode register was clocked by the fall of SEN, and
       the same fall cleared the frame register through an AND gate. Its
       hold rested on that gate and a reset-to-Q delay racing the clock
       tree, and the RTL asked the flow for a hold exception. Where the
       clear wins at the fast corner, a valid frame is captured half
       cleared, so it is refused or takes the wrong gain code.
     - medium
     - The sixteenth SCK edge stages the key and reserved-bit check
       (staged_ok) and the test word (staged_word) in registers that only
       RST_N clears, and SEN's fall commits them to the mode register.
       frame_seq toggles on a frame's first SCK edge with SEN high, so a
       frame with no SCK edge is refused. No register that SEN clears is
       read at its fall, and the flow takes no timing exception.
     - logic bench (rows logic_bench and logic_reset); row flow_hold_slack
       at the slow and fast corners with no timing exception in the flow

4 Review of the signed core and of the plan beyond the specification
====================================================================

The landed circuit was run in plain decks at the three corners, with
mismatch switched on by device group, and powered up from zero. Sections 9
to 12 of the plan were read by hand calculation. The table below keeps each
finding with the run that covers it; figures of the fix column come from
the extracted core unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - Gain 32, V_cm 0 V: offset sigma 0.81 mV on CI's 30 samples, whose
       95% upper bound (1.04 mV) is over the limit. The pair gave 0.49 mV
       and the sinks 0.34 mV, with a sensitivity of 0.68 mV/mV.
     - medium
     - Pair 200u/2.5u at 30 µA, sinks 56u/16.8u (the bias's NMOS unit is
       now 14u/16.8u), Miller capacitor 4.5 pF and lead capacitors 0.73 pF
       retuned on the redrawn core. On 300 seeded samples a corner the
       sigma is 0.353, 0.349 and 0.354 mV at tt, ss_cold and ff_hot (95%
       upper bound 0.385 mV), against 0.596, 0.590 and 0.595 mV before
       (failures F8). Noise at 10 kHz is 28.0 nV/√Hz at tt.
     - offset_g32_sigma on 30 samples in CI; the population run of
       failures F8 outside CI; noise_stretch
   * - R20
     - ff_hot, gain 4, OUT at 2.2 V: the v1-side cascode XM5 had Vds
       0.188 V against Vdsat 0.227 V, and the open-loop gain fell to
       102 dB.
     - medium
     - Driver XM11 at W/L 24 (24u/1u) raises v1 by about 85 mV, and the
       cascodes at W/L 20 lower their Vdsat. XM5 keeps 98.8 mV at ff_hot.
       XM11 is in triode at OUT 0.25 V and ff_hot (-99 mV, printed), where
       the nonlinearity is 0.0014% of full scale (failures F19).
     - row cascode_headroom (at least 50 mV at every corner); the fault
       driver_xm11_old_width (15 mV at ff_hot) is caught by it
   * - R21
     - Plan of the offset trim: a DAC hung from REF draws its current
       through the source's 1 kΩ outside ladder P, about 1 mV at OUT per
       µA, which a trim at the OTA input cancels at one gain only.
     - high
     - The trim DAC is to run from a unity-gain buffer of REF. Not built
       yet.
     - the trim bench, with the trim
   * - R22
     - Plan of the offset trim: RST_N clears the trim, so a tester that
       leaves test mode with RST_N loses the code silently.
     - medium
     - The code is volatile and the host writes it after every reset; the
       test program leaves test mode with a frame. Not built yet.
     - the logic bench and the test program, with the trim
   * - R23
     - Plan of the offset trim: 7 magnitude bits at 30 µV reach only
       3.81 mV, and an undegenerated auxiliary pair compresses by 2 to 5%
       at full code.
     - medium
     - Range stated as ± 3.8 mV, auxiliary pair degenerated by rppd strips.
       Not built yet.
     - the trim bench, with the trim
   * - R24
     - REF's 1 kΩ sat in series with ladder P alone: -125 µV of systematic
       offset at gain 32 and a CMRR cap near 80 dB, and a strip term of
       about 77 dB in the worst samples.
     - medium
     - A 1 kΩ rppd balance strip XRNB at the top of ladder N, counted in
       the tap fractions, and each ladder's gain-32 input resistor as a
       3 x 3 group of unit strips in the row's common centroid. The
       cascodes are 80u/4u, because at 1 µm their DIBL between v1 and md
       left 39 µV of systematic offset at ff_hot (failures F17). The
       systematic offset reads 5.0, 7.2 and 21.6 µV at tt, ss_cold and
       ff_hot, and the worst CMRR of 90 samples 84.2 dB, which meets the
       80 dB stretch row (signoff run).
     - row sysoffset_g32 (at most 25 µV); ladder_match compares ladder P
       with the source's 1 kΩ against ladder N with its strip; the fault
       ladder_n_balance_strip_left_out (118 to 147 µV) is caught;
       cmrr_stretch
   * - R25
     - F8's settings each moved the failed operating point to other
       samples: 10 of 300 samples at ss_cold on the landed circuit, none at
       tt or ff_hot.
     - high
     - The offset and cmrr benches reach their points as the part does, by
       a transient from 0 V with the supplies ramped, and check the
       settled point. Counted again after the last cell change: 0 of 300
       at every corner, a rate under 1% (failures F8).
     - offset_g32_sigma and cmrr_g32, every sample giving a value; the
       population run of F8
   * - R26
     - No bench powered up the whole circuit. With ngspice's default
       100 ns step limit a 10 µs ramp stopped with "timestep too small" at
       node inp.
     - medium
     - A power-up bench ramps VDDA and VDDD from 0 V in 10 µs and 1 ms at
       every corner, with its step limit stated. The stop follows the
       shifter latches of TEST_P and TEST_N, which resolve in about 50 ns
       once VDDD turns their input device on (failures F22).
     - the powerup rows: OUT settled, no Sn and St overlap, no gate over
       3.6 V

5 Review of the signed-off margins and of the supply plan
=========================================================

The landed circuit was run in plain decks at tt through three supply
sequences: VDDD 200 µs late on a 10 µs VDDA ramp, VDDD lost for 100 µs while
VDDA holds, and VDDA through 2.0 V for 40 µs. The power-up bench's waveforms
were read at ss_cold, and the extracted core's capacitance was summed per
net. The supply plan (section 12 of the plan) was then checked in short
decks of the kit's models. The fix column gives the circuit as built and
the figures of the signoff run named in README.md, section 3.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - VDDD 200 µs late on a 10 µs VDDA ramp, tt: the TEST_P shifter asks
       for St while VDDA passes 0.7 to 2 V, the St_p drive reaches 1.28 V
       for 3.6 µs and 92 µA flows in the ATEST_IN pin. At ff_hot St stays
       on for 104 µs and the test-bus gate for 217 µs, with 584 µA in
       ATEST_IN. With VDDA up and VDDD absent the latches rest half-way,
       VDDA draws 211 µA and VSW sags to 2.15 V.
     - high
     - ls_supv makes ENA from a VDDA under-voltage comparator, a VDDD-good
       comparator and the new EN pin. While ENA is low the bias lines are
       held off, a header opens the VSW strings and a pull-down holds VSW
       at VSSA, every shifter latch is forced to its "input low" side and
       its inputs are opened, the second stage's v1 is held low, and the
       test-bus PMOS gate stands at VDDA.
     - seq_late, seq_vddd_loss and seq_brownout benches (unasked_gates,
       iatest_max_ua, ctrl_normal, recover_us) at every corner; pdown_current.
       Open: seq_brownout_unasked at ss_cold (failures F34)
   * - R28
     - At VDDA 0.54 to 0.95 V the Sn_p gate and the St_p drive both float
       at 0.30 to 0.45 V with no driver device on (failures F23).
     - medium
     - VSW is held at VSSA by the header, which is off at Vgs = 0, and the
       pull-down until ENA rises, so no driver has a supply.
     - powerup_overlaps, off the pending list; powerup_unasked
   * - R29
     - Latches forced while a controller output stays high fight through
       their input device, 22.5 µA a bit at tt. A start-up pull-up gated by
       the dead vbnc draws 0.31 to 0.46 µA.
     - high
     - Series NMOS xmst and xmsc, gated by ENA, open both input paths of
       every bit. The start-up pull-up has a series PMOS gated by ENAB.
     - pdown_current with the controller lines high; the faults
       lshift_series_inputs_left_out and lshift_header_on_in_power_down
   * - R30
     - ls_ctrl has no power-on reset, so after a VDDD loss with RST_N high
       its word returns in any state, and ENA would pass it on. A
       co-simulated controller keeps its state through an analog dip.
     - high
     - VDDD_OK, the VDDD-good signal at VDDD level, is ANDed with RST_N
       into the controller's reset, and the benches wire it as the circuit
       does. Its pull-up is an NMOS gated from the VDDA domain, with a
       keeper on VDDD, so it also reads low while VDDD is up and VDDA is
       not.
     - logic_bench and logic_reset with VDDD_OK; seq_vddd_loss
       (ctrl_normal); the fault logic_vddd_ok_left_out
   * - R31
     - With VSW held at VSSA the Sn_p gate still reaches 0.31 V at VDDA
       0.2 to 0.95 V, lifted from LP.
     - medium
     - A strip of about 10 MΩ from each Sn gate and St drive to VSSA,
       booked in the supply current. At the plan's 1 MΩ the two Sn gates
       pulled VSW 0.14 V further below VDDA at ff_hot (failures F31).
     - powerup_overlaps and powerup_unasked; supply_current
   * - R34
     - Extracted core: tp4 carries 9.0 fF against tn4's 32.8 fF, tp8
       couples 10 fF to tn8, and the gate nets couple unequally to OUT and
       REF. The tap poles differ by about 1.1 ns at gain 4.
     - low
     - The two ladders' taps are routed as mirror images, with VSSA
       shields between the P and N taps. Each P net now carries within
       1.5% of its N twin (``signoff extract`` of the drawn core), and
       tp8 couples 0.26 fF to tn8.
     - cmrr bench, CMRR at 10 kHz printed
   * - R35
     - ff_passives_wcs: VDDA rising trip under 2.0 V, VDDD-good falling
       trip under 0.7 V. Power-down, inputs below ground, 125 C: input
       pair and test-bus PMOS over 3.6 V.
     - medium
     - Not mended; datasheet sections 4 and 10 state both.
     - signoff/pending (trips)
