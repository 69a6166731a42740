# ledgersense

ledgersense is a programmable-gain current-sense amplifier for the low-side
shunt of a battery fuel gauge, built on IHP SG13G2 with sg13_hv devices. A
difference amplifier on two matched rppd ladders sits around a two-stage Miller
OTA, and the gain of 4, 8, 16 or 32 is chosen by Kelvin taps. The tap switches
sit at the OTA gates and carry no signal current, so their resistance sets no
gain. A keyed serial port puts the amplifier into a production test mode that
ties both ladder inputs to ATEST_IN and routes the output to the ATEST bus. The
amplifier runs from VDDA = 3.0 to 3.6 V and VDDD = 1.2 V ± 10%, from -40 to
125 C. A supply supervisor powers it down while VDDA or VDDD is low or the EN
pin is low, and holds every switch off there.

## 1 Block diagram

The output is Vout = V(REF) + G (V(INP) - V(INN)).

```
 INP ──[Sn_p]──┬── ladder P (33 x 9.08 kΩ) ──────────── REF
 ATEST_IN ─[St_p]┘   taps T4 T8 T16 T32 ──[T-switch]──► OTA (+)
 INN ──[Sn_n]──┬── ladder N (33 x 9.08 kΩ, 1 kΩ balance) ─ OUT
 ATEST_IN ─[St_n]┘   taps T4 T8 T16 T32 ──[T-switch]──► OTA (-)

 OTA: PMOS pair ─► NMOS folded cascode ─► PMOS cascode mirror ─► v1
      ─► NMOS common source with cap_cmim Miller capacitor ─► OUT
 OUT ──[transmission gate]──► ATEST
 ls_bias: rppd beta multiplier with start-up ─► vbp vbn vbpc vbnc
 GAIN[1:0] SCK SDI SEN RST_N VDDD_OK ─► ls_ctrl (VDDD) ─► ls_lshift (VSW rail) ─► switch gates
 ls_supv: VDDA under-voltage, VDDD-good, EN ─► ENA/ENAB ─► ls_bias ls_lshift ls_ota2
                                          └─► VDDD_OK (VDDD level) ─► ls_ctrl reset
```

Each leaf block is one SPICE subcircuit in cells/. The top level
cells/ledgersense.spice connects them and carries estimated capacitances of
the wires between blocks. ls_core is drawn by layout/ls_core.py (KLayout with
the PDK's PCells, layout/ls_core.png) and every bench simulates its Magic
extraction.

| Cell | Contents |
|---|---|
| ls_bias | constant-gm beta multiplier on rppd, start-up, cascode bias lines |
| ls_core (drawn) | PMOS pair (200u/2.5u a side) and tail in common centroid, NMOS folding sinks and cascodes, PMOS cascode mirror, both ladders with dummies, each with a 3 x 3 gain-32 input group and ladder N with a 1 kΩ balance strip for REF's source, 8 T-switch Kelvin taps with their drivers, 0.73 pF lead capacitors |
| ls_ota2 | NMOS common-source stage, PMOS source, Miller capacitor with nulling resistor |
| ls_tmux | input switches Sn, test switches St as T-switches, ATEST transmission gate, break-before-make interlock |
| ls_lshift | switch rail VSW (a strip drop of 0.46 to 0.62 V below VDDA, no feedback loop) and 9 level shifters from VDDD with their latches on VDDA |
| ls_supv | VDDA under-voltage comparator on an rhigh divider, VDDD-good comparator, EN input, the enable ENA and its complement, VDDD_OK shifted to VDDD |
| ls_ctrl | serial port, key 0xA5, test word, gain override, one-hot decode (rtl/ls_ctrl.sv) |

The ladder section of ls_core is typed out by scripts/gen_ladder.py, and the
system bench's stimulus by scripts/gen_system.py; `make test` checks that both
outputs are current.

## 2 Pins and modes

The IP's pins are listed below. The controller's nine outputs (SEL4 to TBUS)
are the ports of the `ledgersense` subcircuit, so any bench can drive them
directly or place sim/ls_ctrl.spice, the d_cosim wrapper of rtl/ls_ctrl.sv.

| Pin | Domain | Function |
|---|---|---|
| VDDA, VSSA | analog | 3.0 to 3.6 V supply, substrate and shunt ground |
| VDDD | logic | 1.2 V ± 10% |
| INP, INN | analog | shunt terminals, common mode -0.2 to 0.5 V |
| REF | analog | output reference, 1.2 V through 1 kΩ in the benches |
| OUT | analog | output, into 5 pF ‖ 100 kΩ |
| ATEST_IN, ATEST | analog | test input, test bus (10 pF ‖ 1 MΩ) |
| GAIN1, GAIN0 | logic | 00, 01, 10, 11 select gains 4, 8, 16, 32 |
| SCK, SDI, SEN, RST_N | logic | serial port and reset |
| EN | logic | enable, active high; low powers the amplifier down (port 19) |
| VDDD_OK | logic, output | VDDD-good at VDDD level, the controller's second reset input (port 20) |

A test frame is 16 bits, MSB first, while SEN is high: the key 0xA5, then the
test word. A wrong key, a frame of other than 16 bits or RST_N low returns
normal mode. SCK edges while SEN is low are ignored, and the outputs show
normal mode for as long as RST_N is low.

The controller has no power-on reset of its own, so its reset is RST_N ANDed
with VDDD_OK (active high), the supply supervisor's VDDD-good signal shifted
down to VDDD. A VDDD loss with RST_N high therefore clears the test word as
RST_N does, and a frame sent while VDDD_OK is low is ignored. VDDD_OK is the
last port of sim/ls_ctrl.spice, after TBUS.

The port is timed for an SCK of up to 10 MHz (100 ns period). SDI is sampled
on SCK's rise and may change on its fall. SEN must rise at least half an SCK
period before a frame's first SCK rise and fall at least half a period after
its last (flow/constraint.sdc).

| Word bit | Name | Effect |
|---|---|---|
| 0 | SHORT | both ladder inputs on ATEST_IN |
| 1 | FORCE | ladder P on ATEST_IN, ladder N on INN |
| 2 | TBUS | OUT driven onto ATEST |
| 3 | GOVR | gain from bits 5:4 instead of the GAIN pins |
| 5:4 | GSEL | gain code under GOVR |
| 7:6 | reserved | must be 0, else the word is refused |

## 3 Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the electrical
characteristics, the typical curves, the layout, the Verilog-A model, the
test program, the application notes and the supply behaviour. The table
below gives the worst figure over the three corners (tt 3.3 V 27 C, ss_cold
3.0 V -40 C, ff_hot 3.6 V 125 C) and names the run that made it. "signoff
run" is `signoff run signoff/ledgersense.toml` as .ci/run made it on a clean
clone of commit 51bff35, which writes its full table to
build/signoff/ledgersense/spec/table.md. In that run ls_core is simulated
from its extracted layout (Magic, capacitance only) and the other blocks
from their schematics with the kit's junction areas and estimated wire
loads, so every figure of a bench that places the core is marked extracted
core. The start-up bench holds ls_bias alone and the uvlo bench ls_supv
alone, so their figures are schematic. That run missed two rows and one
fault build, and the circuit and benches were mended after it (doc/failures.md
F34, and the fault patch of the VSW header, whose context had moved): the
testmode bench now reaches SHORT by a transient, and its row was run again
with `signoff sim` at the three corners. The seq_brownout miss at ss_cold
stands in signoff/pending. A later clean-clone run of .ci/run, on commit
eaf3167 with the same circuit and benches, gave the same figures for every
row below that names the signoff run, the testmode row's included.
`signoff run signoff/ls_core.toml` passes DRC, LVS and the extraction of
the core and its phase-margin row, and ends in SIGNOFF PASS.

| Figure | Limit | Worst | Where | View | Run |
|---|---|---|---|---|---|
| Input offset at gain 32, sigma of 30 mismatch samples | ≤ 1.0 mV | 0.370 mV | tt (ss_cold 0.366, ff_hot 0.369) | extracted core | signoff run, offset bench |
| Input offset at gain 32, sigma of 300 samples (95% upper bound) | 0.55 mV (design target) | 0.354 mV (0.385 mV) | ff_hot (tt 0.353, ss_cold 0.349) | extracted core | `signoff sim ... oppoint --samples 300` at each corner, outside CI (doc/failures.md F8) |
| Systematic offset at gain 32, no mismatch | ≤ 25 µV | 21.6 µV | ff_hot | extracted core | signoff run, sysoffset bench |
| Gain error at gain 32 | ≤ 1.0% | 0.0088% | ss_cold | extracted core | signoff run, gain bench |
| Gain error at gain 32, V_cm -0.2 to 0.5 V | ≤ 1.0% | 0.016% | ff_hot | extracted core | signoff run, gain bench |
| Gain error at gain 4, taps at -0.4 V (leakage case) | ≤ 1.0% | 0.119% | ff_hot | extracted core | signoff run, gain bench |
| DC CMRR at gain 32, worst of 90 mismatch samples | ≥ 60 dB | 84.7 dB | ff_hot, sample 9 | extracted core | signoff run, cmrr bench |
| DC CMRR, worst of the mismatch samples (stretch) | ≥ 80 dB | 84.7 dB, met | ff_hot, sample 9 | extracted core | signoff run, cmrr bench |
| Phase margin at gain 4 | ≥ 55° | 74.1° | ff_hot | extracted core | signoff run, stability bench |
| Phase margin at gain 4, test bus on | ≥ 55° | 66.9° | ff_hot | extracted core | signoff run, stability bench |
| -3 dB bandwidth at gain 32 | ≥ 100 kHz | 140.7 kHz | ss_cold | extracted core | signoff run, bandwidth bench (fails its run if the DC gain is over 1% from 32) |
| Test-mode offset less normal-mode offset | ≤ 100 µV | 5.2 µV | ss_cold | extracted core | `signoff sim signoff/ledgersense.toml testmode` at the three corners, after the bench reached SHORT by a transient |
| VDDA supply current, zero input | ≤ 350 µA | 188.4 µA | tt | extracted core | signoff run, supply bench |
| Whole circuit, failed checks | 0 | 0 | tt | extracted core | signoff run, system bench |
| Whole circuit, worst gain error of the four gains | ≤ 1.0% | 0.119% | ff_hot | extracted core | signoff run, system bench |
| Worst switch Vgs or Vgd, whole-circuit run, normal mode | ≤ 3.6 V | 3.38 V | ff_hot | extracted core | signoff run, system bench |
| Bias start-up time, 1 µs and 1 ms ramps | ≤ 20 µs | 3.32 µs | ff_hot | schematic (ls_bias alone) | signoff run, startup bench |
| Bias current at the end of the ramps against the conducting point | ≤ 5% | < 1e-6 % | all | schematic (ls_bias alone) | signoff run, startup bench |
| Whole circuit powered up in 10 µs and 1 ms: OUT within 1 mV of its operating point | ≤ 20 µs after VDDA settles | 7.61 µs | ss_cold | extracted core | signoff run, powerup bench |
| Power-up: Sn and St gate of one side both above 0.3 V | 0 | 0 | all | extracted core | signoff run, powerup bench |
| Power-up: worst switch Vgs or Vgd | ≤ 3.6 V | 2.95 V | ff_hot | extracted core | signoff run, powerup bench |
| Cascode XM5's Vds - Vdsat, gain 4, OUT at 2.2 V | ≥ 50 mV | 98.8 mV | ff_hot | extracted core | signoff run, headroom bench |
| Driver XM11's Vds - Vdsat, gain 32, OUT at 0.25 V (printed) | - | -98.8 mV | ff_hot | extracted core | signoff run, headroom bench |
| Input pair Vsd margin, gates at -0.19 V | ≥ 0 mV | 509 mV | ff_hot | extracted core | signoff run, offset bench |
| Fresh operating points with no hints, transient fallbacks | 0 | 0 | all | extracted core | signoff run, op bench |
| Fresh operating points, OUT less the REF source | ≤ 2 mV | 0.51 mV | ff_hot | extracted core | signoff run, op bench |
| Current from the ATEST_IN pin, St off, INP at -0.45 V | ≤ 1 µA | 0.0091 µA | ff_hot | extracted core | signoff run, stleak bench |
| Gain-32 deviation from a straight line over ± 0.95 of full scale | ≤ 0.02% | 0.0014% | ff_hot | extracted core | signoff run, nonlin bench |
| Model gain at gain 32 against transistors | ≤ 0.2% | 0.0030% | ff_hot | model and extracted core | signoff run, model bench |
| Model nonlinearity less the transistors' | ≤ 0.002% | 0.00049% | ff_hot | model and extracted core | signoff run, model bench |
| Model bandwidth at gain 32 against transistors | ≤ 5% | 4.1% | ff_hot | model and extracted core | signoff run, model bench |
| Tap fractions of ladder P with the REF source's 1 kΩ and ladder N with its strip, four gains | ≤ 0.1% | 0.030% | ff_hot | extracted core | signoff run, model bench |
| Test program's offset less the normal-mode offset, 5 samples | ≤ 100 µV | 9.2 µV | ss_cold | extracted core | signoff run, testprog bench |
| Test program's gain against the normal-mode gain, 5 samples | ≤ 0.1% | 0.054% | tt | extracted core | signoff run, testprog bench |
| Controller bench, failed checks (44,102 checks) | 0 | 0 | - | RTL | `signoff sim signoff/ledgersense.toml logic` on the RTL with VDDD_OK |
| Controller outputs unknown after reset | 0 | 0 | - | RTL | `signoff sim signoff/ledgersense.toml logic` on the RTL with VDDD_OK |
| Controller setup slack, 5% derate | ≥ 0 ns | 28.80 ns | slow | routed netlist | `signoff sim signoff/ledgersense.toml flow` on the RTL with VDDD_OK |
| Controller hold slack, 5% derate | ≥ 0 ns | 0.121 ns | fast | routed netlist | `signoff sim signoff/ledgersense.toml flow` on the RTL with VDDD_OK |
| Controller routing violations | 0 | 0 | - | routed layout | `signoff sim signoff/ledgersense.toml flow` on the RTL with VDDD_OK |
| Power-up: switches on that the controller did not ask for | 0 | 0 | all | extracted core | signoff run, powerup bench |
| VDDA under-voltage threshold, rising, at tt, ss_cold and ff_hot | 2.0 to 2.8 V | 2.12 to 2.61 V | ff_hot, ss_cold | schematic (ls_supv alone) | signoff run, uvlo bench |
| VDDA under-voltage hysteresis | ≥ 50 mV | 216 mV | ff_hot | schematic (ls_supv alone) | signoff run, uvlo bench |
| VDDD-good threshold, rising and falling, at tt, ss_cold and ff_hot | 0.7 to 1.0 V | 0.768 to 0.888 V | ff_hot falling, ss_cold rising | schematic (ls_supv alone) | signoff run, uvlo bench |
| Supervisor current, enabled and with EN low | ≤ 2 µA, ≤ 1 µA | 1.31 µA, 0.94 µA | ff_hot | schematic (ls_supv alone) | signoff run, uvlo bench |
| Power-down current, EN low, controller lines in normal mode | ≤ 1 µA at tt, ≤ 10 µA | 0.51 µA at tt, 1.00 µA at ff_hot | tt, ff_hot | extracted core | signoff run, pdown bench |
| Wake-up, EN rising to OUT within 1 mV | ≤ 20 µs | 7.6 µs | ff_hot | extracted core | signoff run, pdown bench |
| Sequencing, switch gates on and not asked: VDDD 1 ms late, VDDD lost in SHORT | 0 | 0 | all | extracted core | signoff run, seq_late and seq_vddd_loss benches |
| Sequencing, switch gates on and not asked: VDDA brown-out to 2.0 V | 0 | 1, open | ss_cold | extracted core | signoff run, seq_brownout bench: the test-bus PMOS for 0.27 µs at the wake-up (doc/failures.md F34) |
| Sequencing, ATEST_IN current with St not asked | ≤ 1 µA | 0.70 µA | tt, VDDD lost and brown-out | extracted core | signoff run, seq benches |
| Sequencing, controller in normal mode at the end | 1 | 1 | all | RTL and extracted core | signoff run, seq benches |
| Sequencing, OUT within 1 mV after the supply returns | ≤ 20 µs | 8.8 µs | ss_cold, brown-out | extracted core | signoff run, seq benches |
| Input noise at 10 kHz, gain 32 (stretch) | ≤ 35 nV/√Hz | 28.0 nV/√Hz | tt | extracted core | signoff run, noise bench |
| Layout area of ls_core | reported | 68,492 µm² | - | drawn layout | signoff run of ls_core.toml |

The offset and CMRR benches reach their points as the part does. VDDA and
VDDD ramp from 0 V in 10 µs with the controller lines static, steps are held
at 10 ns or less until the part has settled, and each level is read at the
end of its plateau (V_cm 0 V at 30 µs). Each run checks that its point is
the circuit's own and fails otherwise: the bias runs, VSW sits 0.4 to 0.7 V
below VDDA, every shifter latch stands at the rail that its input sets, OUT
is within 0.15 V of REF plus 32 times the input, and every plateau has
settled. The op row still solves six fresh operating points, as a user's
deck asks for them. On the present circuit a plain `op` converged without
the transient fallback in 300 of 300 seeded samples at every corner (F8),
which bounds the rate below 1%; the previous core failed 10 of 300 at
ss_cold. A user's own Monte Carlo deck that asks for a fresh operating point
should therefore still expect a rare sample whose gmin and source stepping
fail. It should not trust ngspice's transient fallback in that case
(measure.py voids any run that used it), and can reach the point by a
supply ramp with a step limit of 10 ns, as benches/offset.sp does.

The supply supervisor (ls_supv) powers the part down while VDDA is under
its threshold, VDDD is not good or EN is low: the bias is off, VSW is held
at VSSA, every shifter latch stands on its "input low" side with its inputs
opened, and a strip holds each Sn gate and St drive at VSSA. The power-up
bench ramps both supplies together and counts the switches on that the
controller did not ask for. Three sequencing benches run the part with the
controller co-simulated, its reset taken from VDDD_OK as on silicon, at
gain 32 with zero input: VDDD ramped 1 ms after VDDA (seq_late), VDDD lost
for 100 µs after a frame that sets SHORT with RST_N held high
(seq_vddd_loss), and VDDA through 2.0 V for 40 µs (seq_brownout). A request
counts only while VDDD is above 0.7 V, the lowest VDDD-good threshold
allowed, and its line is above half of VDDD, and it is held for 2 µs after
it falls while its switch turns off. The ATEST_IN current is read while
neither St is asked, with the same 2 µs. The co-simulated controller reads
its inputs against VDDD and drives its outputs at VDDD, as a cell does
(doc/failures.md, F29). The brown-out's largest ATEST_IN current flows for
a few ns at the start of the run, as the controller's lines take normal
mode from the operating point, in which they read low. The supervisor sees
a VDDA dip to 2.0 V about 10 µs after VDDA gets there, so a shorter dip
leaves the part enabled, where it works down to VDDA 2.0 V.

With a 0 Ω REF source in place of the characterization's 1 kΩ, the
balance strip is left unmatched: the systematic offset is +115 to +122 µV
and the worst CMRR of 30 samples a corner is 76.0 dB (`signoff sim
signoff/ledgersense.toml sysoffset cmrr --samples 30 --at rref=1m`, extracted
core, outside CI).

The project's own check of two of the kit's rules (`make kit-rules`,
layout/kit_rules.py) finds every N+ area outside a well within 14.7 µm of a
substrate tie (LU.b, at most 20 µm) and no spacing violation beside wide
lines on Metal1 to Metal5 or TopMetal2. Each block's shortest bench was run
at the crossings that the specification's ranges allow (`make crossings`,
doc/crossings.md) on the previous core; that record has not been made again
for the present one.

## 4 Use

The commands below build and check the design:

| Command | Does |
|---|---|
| `make gds` | draws ls_core into build/gds/ls_core.gds and renews layout/ls_core.png |
| `make run` | builds the controller and the core, simulates every bench but model and flow at tt into build/run/BENCH, as many at once as there are cores (`JOBS=N` sets fewer), prints their figures and ends with a list of the benches and rows that missed |
| `make kit-rules` | measures LU.b and the wide-line spacing rules on the drawn core |
| `make crossings` | runs each block's shortest bench at the five crossings, outside CI |
| `signoff sim signoff/ledgersense.toml oppoint --corner C --samples 300` | one fresh operating point on 300 seeded mismatch samples, the population count of doc/failures.md F8, outside CI |
| `python3 -m testprog READINGS --gain 32` | the production test program: offset, gain and gain error of a part from its SHORT and FORCE readings (doc/testprog.md) |
| `make flow` | takes the controller through the stock OpenROAD flow (ORFS) and prints its routed slack at the slow and fast corners and its routing violations |
| `make system-gates` | runs the system bench at tt with the routed controller's gate netlist in place of the RTL (doc/system_gates.md), outside CI |
| `make model` | compiles the Verilog-A model to build/ledgersense.osdi with OpenVAF |
| `make model-cards` | runs the model bench at tt, ss_cold and ff_hot into build/model/CORNER, each leaving its fitted card (model_card.spice) |
| `make linearity` | the model's nonlinearity at every gain over the full scale (doc/model/linearity.md), outside CI |
| `make spectra` | the model's noise densities and a long transient spectrum with a seeded input (doc/model/spectra.md), outside CI |
| `make calibration` | the test program on the model's readings against the model's own offset and gain (doc/model/calibration.md), outside CI |
| `make plots` | draws the datasheet's curves into doc/img from the last `signoff run` and `make linearity` |
| `make test` | what CI runs: the generator checks, the tests of the project's scripts, the kit-rule check and `signoff run` on each configuration in signoff/ |

The controller's RTL is checked by the command bench `logic` of
signoff/ledgersense.toml (tests/ctrl/run_logic.py). Its testbench compares
every output with a reference model of the protocol over directed cases and
2000 seeded random frames, with RST_N and VDDD_OK each dropped between and
inside frames. Its reset test counts the outputs left unknown under and after
reset, with RST_N or VDDD_OK tied low from time zero. `signoff sim
signoff/ledgersense.toml logic --corner tt` runs both in about a second.

The project needs these tools on the path: ngspice with OSDI and d_cosim,
OpenVAF (openvaf), Icarus Verilog (iverilog, vvp), yosys, the OpenROAD flow scripts (ORFS,
found through $FLOW_HOME) with OpenROAD, KLayout with its Python module and the
PDK's PCells (used through $PYTHON_EXE where it is set), Magic and netgen for
signoff's drawn checks, Python 3 with numpy, pytest and matplotlib, and `signoff`, the
sign-off command installed on the machine. `signoff` judges every row of the
specification. Only its last line SIGNOFF PASS means signed off. The run
ends in SIGNOFF OPEN while items stand in signoff/pending, which `make test`
prints.

Each bench's measurement voids a run in which ngspice reached an operating
point through its transient fallback, because that fallback reports success
even where the state is not the circuit's own.

.ci/run installs make and the Python packages, builds the controller, the
core and the model, and then runs `make run` on four cores beside `make
test`. Both run to their end even when one fails, and CI fails if either
does. `make run` exits non-zero only when signoff sim reports a missed row,
and lists such rows at its end. On a clean clone with an empty HOME, .ci/run
took 3,299 s of wall time on 8 cores at commit 51bff35, and 5,618 s at
commit eaf3167, over the 45 minutes aimed at. In the second run the spec
check of `signoff run` took 4,972 s, and its longest benches, powerup (two
ramps, 10 ns steps) and seq_late (1 ms of VDDD delay), ran one core each
for 19 to 23 minutes at each corner near the end of the run. Beside it,
`make run`'s powerup at tt passed signoff's default time-out of 30 minutes
and the run failed, so those two benches now have 60 minutes
(signoff/ledgersense.toml).

## 5 Open items

Every part of the specification is built. signoff/pending holds three
rows:

- in the VDDA brown-out at ss_cold the test-bus PMOS counts as on for
  0.27 µs at the wake-up, because its gate follows VSW up from 0 V while
  OUT rises ahead of it (doc/failures.md F34);
- at the ff_passives_wcs crossing (fast transistors, wcs passives, 125 C)
  the VDDA under-voltage threshold, rising, is below 2.0 V;
- at the same crossing the VDDD-good threshold, falling, is below 0.7 V
  (doc/crossings.md, section 4).

The supply supervisor is signed off from its schematic; it is to be
drawn with the other analog blocks.

Ten faults are planted, each caught by the check named in the signoff run
of section 3:

| Patch in tests/faults/ | Slip | Caught by |
|---|---|---|
| layout_tap8_clamp_one_tap_off.patch | a tap clamp of the layout wired one tap off | LVS in signoff/ls_core.toml |
| startup_injector_gate.patch | the start-up injector's gate on the wrong node | startup |
| ladder_n_tap8_one_strip_late.patch | ladder N's gain-8 tap one strip late | ladder_match |
| ladder_n_balance_strip_left_out.patch | ladder N's balance strip left out | sysoffset_g32 |
| driver_xm11_old_width.patch | the output driver back at W/L 40 | cascode_headroom |
| logic_key_compare.patch | the key compared on its low seven bits | logic_bench |
| logic_vddd_ok_left_out.patch | the controller's reset taken from RST_N alone | logic_bench |
| seq_ctrl_reset_rst_n_only.patch | the same slip, seen by the co-simulated controller after a VDDD loss | seq_vddd_loss_ctrl_normal |
| lshift_header_on_in_power_down.patch | the VSW header's gate on VSSA, so it stays on in power-down | pdown_current |
| lshift_series_inputs_left_out.patch | the series devices under the shifter inputs left out | pdown_current |

doc/design_review.rst keeps the reviews with the bench that covers each
finding, doc/failures.md the design failures met so far, and doc/crossings.md
the crossing runs.
