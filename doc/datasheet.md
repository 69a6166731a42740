# ledgersense: programmable-gain current-sense amplifier

ledgersense reads the low-side shunt of a battery fuel gauge at gains of 4,
8, 16 and 32, with an untrimmed input offset sigma below 1 mV and a
production test mode. It is built on IHP SG13G2 with sg13_hv devices, runs
from VDDA = 3.0 to 3.6 V with its logic on VDDD = 1.2 V ± 10%, and works
from -40 to 125 C.

## 1 Description

A difference amplifier on two matched rppd ladders sits around a two-stage
Miller OTA. The gain is chosen by Kelvin taps: each tap switch feeds only an
OTA gate, so it carries no signal current and its resistance sets no gain.
The OTA's PMOS input pair folds into NMOS cascodes, so its inputs work below
ground, and a common-source second stage with a cap_cmim Miller capacitor
drives the output. A constant-gm beta multiplier on rppd biases both stages.
A keyed serial port puts the amplifier into a test mode that ties the ladder
inputs to ATEST_IN and drives the output onto the ATEST bus. A supply
supervisor powers the amplifier down while VDDA is under its threshold,
VDDD is not good or EN is low (section 10).

The output is

    Vout = V(REF) + G (V(INP) - V(INN) + Vos)

The block diagram below shows the signal path.

```
 INP ──[Sn_p]──┬── ladder P (33 units, 299.7 kΩ at tt) ─────── REF
 ATEST_IN ─[St_p]┘   taps T4 T8 T16 T32 ──[T-switch]──► OTA (+)
 INN ──[Sn_n]──┬── ladder N (33 units) ──────────────────────── OUT
 ATEST_IN ─[St_n]┘   taps T4 T8 T16 T32 ──[T-switch]──► OTA (-)

 OTA: PMOS pair ─► NMOS folded cascode ─► PMOS cascode mirror ─► v1
      ─► NMOS common source, cap_cmim Miller capacitor ─► OUT
 OUT ──[transmission gate]──► ATEST
 ls_bias: rppd beta multiplier with start-up ─► bias lines
 GAIN1 GAIN0 SCK SDI SEN RST_N VDDD_OK ─► ls_ctrl (VDDD) ─► ls_lshift (VSW) ─► switch gates
 ls_supv: VDDA, VDDD, EN ─► ENA/ENAB ─► bias, rail, shifters, second stage; VDDD_OK ─► ls_ctrl
```

The blocks are listed in the next table.

| Block | Contents | View |
|---|---|---|
| ls_core | input pair, folding cascodes and mirror, both ladders with dummies, 8 Kelvin tap switches, lead capacitors | drawn, extracted |
| ls_ota2 | second stage, Miller capacitor with nulling resistor | schematic |
| ls_bias | constant-gm beta multiplier, start-up, cascode bias lines | schematic |
| ls_tmux | input switches Sn, test switches St (T-switches), ATEST gate, break-before-make interlock | schematic |
| ls_lshift | switch rail VSW and 9 level shifters from VDDD | schematic |
| ls_supv | VDDA under-voltage and VDDD-good comparators, EN input, enable | schematic |
| ls_ctrl | serial port, key, test word, gain decode (SystemVerilog) | RTL, routed with sg13g2_stdcell |

## 2 Pins

The pins are listed below.

| Pin | Domain | Function |
|---|---|---|
| VDDA | analog | supply, 3.0 to 3.6 V |
| VSSA | analog | ground, substrate and shunt return |
| VDDD | logic | 1.2 V ± 10% |
| INP, INN | analog | shunt terminals, common mode -0.2 to 0.5 V |
| REF | analog | output reference (1.2 V from 1 kΩ in the characterization) |
| OUT | analog | output, into 5 pF ‖ 100 kΩ |
| ATEST_IN | analog | test input, 0 to 0.5 V |
| ATEST | analog | test bus output, into 10 pF ‖ 1 MΩ |
| GAIN1, GAIN0 | logic | gain code 00, 01, 10, 11 for gains 4, 8, 16, 32 |
| SCK, SDI, SEN | logic | serial test port |
| RST_N | logic | reset of the test port, active low |
| EN | logic | enable, active high; low powers the amplifier down |
| VDDD_OK | logic, output | VDDD-good at VDDD level, for the controller's reset |

## 3 Modes and the serial frame

In normal mode the GAIN pins select the gain, Sn connects INP and INN to the
ladders and the test bus is off. A test frame sets one of the test modes
below until the next frame, a reset or a refused frame.

| Mode | Ladder P from | Ladder N from | Use |
|---|---|---|---|
| normal | INP | INN | measurement |
| SHORT | ATEST_IN | ATEST_IN | offset reading |
| FORCE | ATEST_IN | INN | gain reading |

A frame is 16 bits, MSB first, sampled on SCK's rise while SEN is high: the
key 0xA5, then the test word of the next table. The word takes effect at
SEN's fall. A wrong key, a frame of other than 16 bits, reserved bits set or
RST_N low return normal mode. SCK edges while SEN is low are ignored, and
the outputs show normal mode for as long as RST_N is low.

The controller has no power-on reset of its own. Its reset is RST_N ANDed
with VDDD_OK, the supply supervisor's VDDD-good signal shifted down to VDDD,
so a VDDD loss with RST_N high clears the test word as RST_N does, and a
frame sent while VDDD_OK is low is ignored.

| Word bit | Name | Effect |
|---|---|---|
| 0 | SHORT | both ladder inputs on ATEST_IN |
| 1 | FORCE | ladder P on ATEST_IN, ladder N on INN (ignored with SHORT) |
| 2 | TBUS | OUT driven onto ATEST |
| 3 | GOVR | gain from bits 5:4 instead of the GAIN pins |
| 5:4 | GSEL | gain code under GOVR |
| 7:6 | reserved | must be 0, else the word is refused |

The port's timing is given below (flow/constraint.sdc). An interlock in
ls_tmux lets an Sn or St gate rise only once its partner's gate has fallen
below 0.3 V, so no mode change connects INP or INN to ATEST_IN.

| Parameter | Value |
|---|---|
| SCK frequency | up to 10 MHz |
| SDI valid | from SCK's fall to the next rise (changes at most 20 ns after the fall) |
| SEN rise to first SCK rise | at least half an SCK period |
| Last SCK rise to SEN fall | at least half an SCK period |
| RST_N or VDDD_OK low to normal mode | combinational through the decode, no clock needed |

## 4 Electrical characteristics

The figures below come from one clean-clone run of `.ci/run`, with its
`signoff run signoff/ledgersense.toml`, on commit 51bff35 (2,783 s for the
spec check, 3,299 s for the whole of .ci/run on 8 cores). The testmode
bench was run again with `signoff sim` after it was changed (SHORT now
reached by a transient), and its row says so. The run simulates ls_core from its Magic extraction (capacitance only) and the other blocks
from their schematics with the kit's junction areas and estimated wire
loads, so every figure of a bench that places the core is marked "extracted
core". The corners are listed first.

| Corner | MOS | rppd, cmim | VDDA | VDDD | Temperature |
|---|---|---|---|---|---|
| tt | tt | typical | 3.3 V | 1.2 V | 27 C |
| ss_cold | ss | wcs | 3.0 V | 1.08 V | -40 C |
| ff_hot | ff | bcs | 3.6 V | 1.32 V | 125 C |

Unless a row says otherwise, V_cm is 0 V, the shunt pins are fed through
1 Ω, REF comes from 1.2 V through 1 kΩ, OUT drives 5 pF ‖ 100 kΩ, ATEST
drives 10 pF ‖ 1 MΩ and ATEST_IN is driven through 100 Ω. The table gives
each row's limit, its figure at tt and its worst figure over the corners.

| Parameter | Conditions | Limit | tt | Worst | At | View |
|---|---|---|---|---|---|---|
| Input offset, sigma | gain 32, 30 mismatch samples a corner | ≤ 1.0 mV | 0.370 mV | 0.370 mV | tt | extracted core |
| Systematic offset | gain 32, no mismatch, magnitude | ≤ 25 µV | 5.00 µV | 21.6 µV | ff_hot | extracted core |
| Gain error | gain 32 | ≤ 1.0% | 0.00357% | 0.00879% | ss_cold | extracted core |
| Gain error over common mode | gain 32, V_cm -0.2 to 0.5 V | ≤ 1.0% | 0.00543% | 0.0156% | ff_hot | extracted core |
| Gain error, taps below ground | gain 4, V_cm -0.2 V, INP at -0.45 V | ≤ 1.0% | 0.00195% | 0.119% | ff_hot | extracted core |
| Gain error, whole circuit | four gains, controller co-simulated | ≤ 1.0% | 0.00358% | 0.119% | ff_hot | extracted core |
| Nonlinearity | gain 32, ± 0.95 of full scale, % of 1.0 V | ≤ 0.02% | 0.00022% | 0.00141% | ff_hot | extracted core |
| DC CMRR, worst sample | gain 32, V_cm -0.2 to 0.5 V, 30 samples a corner | ≥ 60 dB | 86.2 dB | 84.7 dB | ff_hot sample 9 | extracted core |
| DC CMRR (stretch) | as above | ≥ 80 dB | 86.2 dB | 84.7 dB | ff_hot sample 9 | extracted core |
| Phase margin | gain 4 | ≥ 55° | 79.3° | 74.1° | ff_hot | extracted core |
| Phase margin, test bus on | gain 4 | ≥ 55° | 72.1° | 66.9° | ff_hot | extracted core |
| -3 dB bandwidth | gain 32 | ≥ 100 kHz | 161.5 kHz | 140.7 kHz | ss_cold | extracted core |
| Test-mode offset less normal-mode offset | input-referred, SHORT reached by a transient, ATEST_IN at 0 V | ≤ 100 µV | 3.2 µV | 5.2 µV | ss_cold | extracted core, `signoff sim ... testmode` after the last change |
| VDDA supply current | zero input, test mode off, supervisor and gate strips included | ≤ 350 µA | 188.4 µA |  | tt only | extracted core |
| Bias start-up | to 95% of the final current, 1 µs and 1 ms ramps | ≤ 20 µs | 2.71 µs | 3.32 µs | ff_hot | schematic (ls_bias alone) |
| Bias current after start-up against a separate conducting point | end of both ramps | ≤ 5% | 4.6e-08% | 1.7e-07% | ss_cold | schematic (ls_bias alone) |
| Power-up settling | VDDA and VDDD from 0 V in 10 µs and 1 ms, OUT within 1 mV, after VDDA settles | ≤ 20 µs | 6.08 µs | 7.61 µs | ss_cold | extracted core |
| Power-up, Sn and St gates both above 0.3 V | same ramps, intervals | 0 | 0 | 0 | all | extracted core |
| Power-up, worst switch Vgs or Vgd | same ramps | ≤ 3.6 V | 2.74 V | 2.95 V | ff_hot | extracted core |
| Power-up, switches on that the controller did not ask for | same ramps, intervals | 0 | 0 | 0 | all | extracted core |
| Power-down current | EN low, section 10 | ≤ 1 µA at tt, ≤ 10 µA | 0.51 µA | 1.00 µA | ff_hot | extracted core |
| Wake-up | EN rising to OUT within 1 mV | ≤ 20 µs | 5.9 µs | 7.6 µs | ff_hot | extracted core |
| Supply sequences, switches on unasked | section 10 | 0 | 0 | 1 (open) | ss_cold, brown-out | extracted core |
| Cascode XM5 Vds - Vdsat | gain 4, OUT at 2.2 V | ≥ 50 mV | 247.5 mV | 98.8 mV | ff_hot | extracted core |
| Input pair Vsd margin | both gates at -0.19 V | ≥ 0 mV | 666.9 mV | 509.0 mV | ff_hot | extracted core |
| ATEST_IN current, St off | gain 4, INP at -0.45 V | ≤ 1 µA | 2.5e-05 µA | 0.00912 µA | ff_hot | extracted core |
| Worst switch Vgs or Vgd | whole-circuit run, normal mode | ≤ 3.6 V | 3.18 V | 3.38 V | ff_hot | extracted core |
| Fresh operating points reached by the transient fallback | gains 4 and 8, V_cm -0.2, 0 and 0.5 V, no hints | 0 | 0 | 0 | all | extracted core |
| Fresh operating points, OUT less the REF source | as above | ≤ 2 mV | 0.045 mV | 0.510 mV | ff_hot | extracted core |
| Whole circuit, failed checks | four gains and every test-mode sequence, controller co-simulated | 0 | 0 | | tt only | extracted core |
| Input noise density (stretch) | 10 kHz, gain 32, `.noise` | ≤ 35 nV/√Hz | 28.0 nV/√Hz | | tt only | extracted core |
| Model gain against transistors | gain 32 | ≤ 0.2% | 0.00097% | 0.00305% | ff_hot | model and extracted core |
| Model nonlinearity less transistors' | gain 32 | ≤ 0.002% | 1.2e-05% | 0.00049% | ff_hot | model and extracted core |
| Model bandwidth against transistors | gain 32 | ≤ 5% | 1.60% | 4.07% | ff_hot | model and extracted core |
| Ladder P (with the REF source) and N (with its strip) tap fractions | ladders alone, four gains | ≤ 0.1% apart | 0.00011% | 0.030% | ff_hot | extracted core |
| Test program's offset less normal-mode offset | gain 32, 5 samples a corner | ≤ 100 µV | 7.79 µV | 9.22 µV | ss_cold sample 3 | extracted core |
| Test program's gain against normal-mode gain | gain 32, 5 samples a corner | ≤ 0.1% | 0.054% | 0.054% | tt sample 5 | extracted core |
| Controller bench, failed checks | 44,102 checks, RTL in Icarus | 0 | 0 |  |  | RTL |
| Controller outputs unknown after reset | inputs at X | 0 | 0 | | | RTL |
| Controller setup slack | routed, slow and fast Liberty, 5% derate | ≥ 0 ns |  | 28.80 ns | slow | routed netlist |
| Controller hold slack | as above | ≥ 0 ns | | 0.121 ns | fast | routed netlist |
| Controller routing violations |  | 0 | | 0 | | routed layout |

The offset and cmrr benches reach their points by a power-up transient,
so every mismatch sample gives a value (README, section 3).

## 5 Typical curves

Each curve is drawn by scripts/plots.py from the outputs of the run of
section 4, except the model's linearity, which comes from `make linearity`
on the present core (section 7).

![Closed-loop gain at the four gains](img/gain_frequency.png)

Closed-loop gain against frequency at tt, extracted core (bandwidth bench,
which also writes gains 4, 8 and 16).

![Offset histogram](img/offset_histogram.png)

Input offset at gain 32 over the mismatch samples, extracted core (offset
bench, 30 samples at each corner, every sample giving a value).

![Output against common mode](img/cmrr_common_mode.png)

Output change against common mode at gain 32, input-referred, for the first
ten tt mismatch samples, extracted core (cmrr bench).

![Phase margin per corner](img/phase_margin.png)

Phase margin at gain 4 per corner, with and without the test bus,
extracted core (stability bench). The dashed line is the 55° limit.

![Bias start-up](img/startup.png)

Bias current of ls_bias alone during a 1 µs VDDA ramp, schematic (startup
bench of the run of section 4, vbnc loaded by replicas of the 80u/4u
cascodes).

![Test-mode sequence](img/testmode_sequence.png)

The whole circuit with the controller co-simulated at tt, extracted core
(system bench): the four gains, then SHORT, FORCE and the test bus through
serial frames, with the gates of Sn, St and the test-bus switch.

![Model linearity](img/model_linearity.png)

Gain-32 output less its best straight line over the full scale, Verilog-A
model of each corner (`make linearity`).

## 6 Layout

ls_core is drawn by layout/ls_core.py with the kit's PCells. The input pair
(20 fingers a side) and its tail sit in common centroid, the sinks are
interleaved ABBA, and the two ladders interleave strip by strip in one row
with two dummies at each end. Each ladder's gain-32 input resistor is a
3 x 3 group of unit strips about the row's centre, and ladder N's balance
strip sits at the OUT end beside a dummy of its size. The eight Kelvin tap
switches with their drivers sit beside the taps. The wiring from the taps to
the switches and on to the OTA gates is mirrored about the row's centre, and
each tap track in the ladder channels runs between a VSSA shield and a tap of
its own ladder, so no tap of ladder P runs beside one of ladder N. The lead
capacitors sit at mirrored places on either side of the tap switches.
`signoff run signoff/ls_core.toml` passes DRC and LVS on it, and its area is
68,492 µm² (ls_core.area_um2 of that run). `make kit-rules` finds every N+ area outside
a well within 14.7 µm of a substrate tie (LU.b allows 20 µm) and no spacing
violation beside wide lines.

![ls_core layout](../layout/ls_core.png)

The controller is placed and routed by the stock OpenROAD flow (`make
flow`) with sg13g2_stdcell on a 130 µm × 130 µm die with 2,607 µm² of cells
(30% of the core): 123 cell instances, 35 of them flip-flops, with no
routing violation. It closes with 28.8 ns of setup slack at the slow corner
and 0.12 ns of hold slack at the fast one, with no timing exception (`signoff
sim signoff/ledgersense.toml flow` on the RTL with VDDD_OK). The routed
netlist of the previous RTL, without VDDD_OK, ran the system bench at tt in
place of the RTL with the kit's cell models (`make system-gates`,
doc/system_gates.md) with no failed check. That run has not been made again
for the present netlist.

## 7 Verilog-A model

The Verilog-A model (model/ledgersense.va, compiled by OpenVAF with `make
model` to build/ledgersense.osdi) carries the long records that the
transistors can't. It is continuous-time only and has the product's pins, so
model/ledgersense_model.spice places it as a subcircuit named `ledgersense`
in place of cells/ledgersense.spice. Its equations follow the circuit:

- each ladder is two resistors about its Kelvin tap, r_lad k and
  r_lad (1 - k), with thermal noise, where k is the selected tap's fraction
  from the input end and drifts by k_vc per volt across the ladder;
- Sn is r_sn0 (1 + r_sn1 v + r_sn2 v²) at its terminal voltage v, St and the
  test-bus gate are r_st and r_tg, each weighted by its control pin;
- the lead capacitors c_lead sit across each feedback section;
- the OTA needs an input -vos + e2 u² + e3 u³ + cm_gain (V_icm - vicm0) to hold
  its output u away from v_mid, an integrator of unity-gain frequency gbw
  with DC gain a0, one more pole at fp2, and an output limited to vol and voh;
- its input noise has a white density en_white and a flicker corner
  f_corner;
- VDDA draws idd;
- EN below v_logic opens every switch, stops the OTA and its supply current,
  and leaves OUT on r_off alone;
- VDDD_OK, an output, is driven through r_vddd_ok (1 kΩ) to VDDD above
  v_vddd_good (0.85 V) and to VSSA below it, with a tanh step of v_slope.

Every parameter is fitted at each corner by the model bench (model/fit.py,
`signoff sim signoff/ledgersense.toml model --corner CORNER`, and `make
model-cards` for all three) from runs of the blocks alone through the
corner's models and the extracted core: both ladders with every tap read at
its node, the switches at -0.2 to 0.5 V, the bias and level shifters, and the
OTA with a DC-only servo on its input (its input error against the output
level, its common mode, its open loop into the bench load and its `.noise`
with the ladders' thermal share removed). gbw is |A| f at 100 kHz and fp2
comes from the excess phase where |A| falls to 5, the noise gain at gain 4.
The fitted cards of the three corners are given below, from the model bench
of the signoff run of section 4.

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| r_lad_p, r_lad_n | 298.66, 299.66 | 325.34, 326.43 | 274.29, 275.21 | kΩ |
| kp32, kn32 | 0.030392, 0.030290 | 0.030392, 0.030291 | 0.030392, 0.030291 | |
| k_vc | -1.6e-6 | -1.5e-6 | -2.0e-5 | 1/V |
| c_lead | 0.730 | 0.802 | 0.657 | pF |
| r_sn0 | 2.56 | 2.23 | 3.11 | Ω |
| r_st, r_tg | 86.1, 85.1 | 75.1, 134.5 | 105.0, 81.3 | Ω |
| a0 | 134.5 | 136.6 | 127.3 | dB |
| gbw | 6.63 | 5.80 | 7.94 | MHz |
| fp2 | 4.17 | 4.45 | 4.06 | MHz |
| vos | -4.8 | -2.9 | -10.2 | µV |
| e3 | 3.6e-8 | 1.6e-8 | 2.3e-7 | V/V³ |
| vol, voh | 0.013, 3.228 | 0.008, 2.932 | 0.024, 3.527 | V |
| en_white | 17.4 | 15.0 | 20.5 | nV/√Hz |
| f_corner | 5.2 | 5.2 | 5.3 | kHz |
| idd | 187.3 | 143.8 | 271.1 | µA |

kp32 is taken at the REF pin and kn32 at OUT, so the two differ by the
balance strip's share, and ladder P's resistance leaves out the REF source
that the strip stands for.

The model bench then runs the whole circuit at gain 32 on transistors and
on the model with the sweeps of the gain, nonlinearity and bandwidth benches.
No parameter is taken from these figures, which are compared below (same
runs).

| Figure at gain 32 | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| Gain, transistors | 32.0012 | 32.0028 | 31.9977 | |
| Gain, model against transistors | 0.0010% | 0.0007% | 0.0031% | model_gain_g32, ≤ 0.2% |
| Nonlinearity over ± 0.95 FS, transistors | 0.00022% | 0.00013% | 0.00141% | |
| Nonlinearity, model | 0.00020% | 0.00013% | 0.00191% | model_nonlin_g32, difference ≤ 0.002% |
| -3 dB bandwidth, transistors | 161.9 kHz | 141.1 kHz | 191.4 kHz | |
| -3 dB bandwidth, model against transistors | 1.35% | 0.28% | 3.73% | model_bw_g32, ≤ 5% |

The long records of the model below (doc/model, `make linearity`, `make
spectra` and `make calibration`) were made with the cards of the previous
core (pair 100u/2.5u, 0.49 pF lead capacitors, no balance strip) and have
not been made again for the present one. On that core the model's input
noise at gain 32 and 10 kHz was 35.1 nV/√Hz at tt (doc/model/spectra.md);
`.noise` on the present transistors gives 28.0 nV/√Hz (noise bench, section
4).

To use the model in ngspice, load the compiled library and a card, and
include the wrapper in place of the transistor top level:

    osdi build/ledgersense.osdi
    .include build/model/tt/spec/model/tt/model_card.spice
    .include model/ledgersense_model.spice

The card defines the model `ls_va`. The control pins switch at v_logic
(VDDD/2) with a 30 mV tanh, so they take the controller's outputs or DC
levels. The model has no mismatch and no supply dependence within a corner,
its noise is silent in a transient as every device's is in ngspice, and its
open loop is fitted for noise gains of 5 to 33, the product's gains. Its
long records are kept in doc/model, made on the present core outside CI:
`make linearity` (every gain over the full scale, worst 0.0022% of full
scale at ff_hot, gain 32), `make spectra` (noise densities at every gain,
28.2 nV/√Hz at 10 kHz and gain 32, and a 65,536-point transient with a
seeded input, THD -97.9 dB at tt) and `make calibration` (the test program
against the model, offset within 15.8 µV and gain within 0.047%, section
8).

## 8 Test program

The production test program (testprog/, doc/testprog.md) takes the offset
from one SHORT reading and the gain from two FORCE readings, all at ATEST
with the test bus on:

    G   = (V_ATEST,2 - V_ATEST,1) / (V_ATEST_IN,2 - V_ATEST_IN,1)
    Vos = (V_ATEST,short - V_REF,source) / G

ATEST_IN must be sensed at the pin. Under FORCE only ladder P returns its
current through ATEST_IN, so a source resistance R_src lowers the slope by
R_src/R_T. `python3 -m testprog READINGS --gain 32` prints offset_uv, gain and
gain_err_pct from a file of `name = value` readings (ref_source,
atest_short, atest_in_1, atest_1, atest_in_2, atest_2), and
`testprog.evaluate(readings, 32)` returns the same as a dict.

The testprog bench runs the whole circuit (extracted core) at every corner
with 5 mismatch samples. The part starts in normal mode and is switched to
SHORT and then FORCE by a transient, as on a tester, with ATEST_IN at 0 and
18.75 mV. Rows testprog_offset and testprog_gain hold the program's offset
within 100 µV and its gain within 0.1% of the normal-mode figures taken in
the same run; section 4 gives the worst figures. The program reads the gain
0.03 to 0.05% low, because St (75 to 105 Ω in the model cards of section 7)
stands in series with ladder P in place of Sn (2 to 3 Ω).

`make calibration` runs the same readings on the model of each corner with
an offset of up to ± 1 mV added and a gain shifted by ± 0.5%
(doc/model/calibration.md). Over 15 runs the program's offset is within
13.9 µV and its gain within 0.045% of the model's own normal-mode figures.

## 9 Application notes

**REF source.** Ladder P runs from INP to REF, so REF sinks the ladder's
current, V(REF)/R_T (4.0 µA at 1.2 V with the tt R_T of section 7). Ladder N
carries a 1 kΩ rppd balance strip between its last strip and OUT, and the
tap fractions count it, so the part is balanced for the 1 kΩ REF source of
the characterization. A source resistance R_src other than the strip's R_b
shifts the output by -(R_src - R_b) V(REF)/R_T and caps the CMRR near
20 log(G R_T / |R_src - R_b|). Over the rppd corners the strip stays within
about 12% of 1 kΩ, which leaves about 11 µV of input-referred offset at
ff_hot with the 1 kΩ source (sysoffset bench). A REF source of 0 Ω reverses
the term: +4.0 mV at the output, +125 µV input-referred at gain 32, and a
CMRR cap near 80 dB. The computed terms here take R_T from the model card.
The table below gives the simulated figures for both sources, extracted
core: the 1 kΩ column from the run of section 4 and the 0 Ω column from
`signoff sim signoff/ledgersense.toml sysoffset cmrr --samples 30 --at
rref=1m` (a 1 mΩ source, outside CI).

| Figure, gain 32 | 1 kΩ source | 0 Ω source |
|---|---|---|
| Systematic offset, no mismatch, tt / ss_cold / ff_hot | -5.0 / +7.2 / -21.6 µV | +120.6 / +122.5 / +115.1 µV |
| DC CMRR, worst of 30 samples a corner | 84.2 dB (ss_cold) | 76.0 dB (tt) |

**Input filter.** Sn is 2 to 3 Ω (model cards, section 7), against 9.08 kΩ of
the first ladder section at gain 32. The gain is R_fb / R_in of ladder N, so a
resistor R in series with INN lowers the gain by R / R_in whatever INP
carries: -0.11% for 10 Ω at gain 32 and -0.017% at gain 4 (R_in 59.9 kΩ). A
resistor in INP alone leaves the gain and unbalances the two ladders'
tap fractions, which caps the CMRR near 20 log((1 + G) R_in / R), 90 dB for
10 Ω at gain 32. Equal resistors in both lines therefore keep the CMRR but
not the gain. The filter's capacitor goes across INP and INN. These figures
are computed, not simulated.

**Test bus.** With TBUS on, OUT also drives ATEST's 10 pF ‖ 1 MΩ through the
gate (85 Ω at tt, 81 to 134 Ω over the model cards of section 7). The phase
margin stays above 55° (row pm_g4_tbus), and the gate's drop into 1 MΩ
reads the gain 0.008 to 0.013% low at ATEST, a computed figure.

**Power-up.** The supply supervisor holds the amplifier powered down until
VDDA is above its under-voltage threshold and VDDD is good, so no switch is
driven during a supply ramp, in either order of the supplies (section 10).
OUT settles within 1 mV of its operating point within the time of section 4
after VDDA reaches its final value.

**Operating point.** The circuit has one operating point in normal use, and
ngspice finds it at every corner with no hints. The beta multiplier's
zero-current state is its only other state, and the start-up circuit leaves
it within 1.3 µs of VDDA settling (section 4).

## 10 Power-down and supply sequencing

ls_supv makes the enable ENA from three comparators: VDDA against a ratio of
rhigh strips and one PMOS threshold, VDDD against one NMOS threshold, and
the EN pin. ENA is high only while all three hold. While it is low the
amplifier is powered down: the bias lines are held off, the switch rail VSW
is held at VSSA behind an open header, every level-shifter latch stands on
its "input low" side with its inputs opened, the second stage is off, and
a strip of about 10 MΩ holds each Sn gate and St drive at VSSA. Every
switch is then off and OUT is high impedance. With INP and INN below
ground at VDDA 3.6 V and 125 C, the input pair's gate-source voltage and
the test-bus PMOS's gate-drain voltage then exceed 3.6 V. The power-down
state holds at any VDDA from 0 V up, because the header and the strips
need no supply to stay off.

The supervisor's figures are listed below, from the uvlo bench (ls_supv
alone, schematic, slow ramps) and the pdown bench (whole circuit, extracted
core) of the clean-clone signoff run of commit 51bff35.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VDDA threshold, rising | 2.0 to 2.8 V | 2.38 V | 2.61 V | 2.12 V |
| VDDA hysteresis | ≥ 50 mV | 252 mV | 285 mV | 216 mV |
| VDDD-good threshold, rising | 0.7 to 1.0 V | 0.853 V | 0.888 V | 0.835 V |
| VDDD-good threshold, falling | 0.7 to 1.0 V | 0.788 V | 0.828 V | 0.768 V |
| Supervisor current, enabled | ≤ 2 µA | 0.71 µA | 0.43 µA | 1.31 µA |
| Supervisor current, EN low | ≤ 1 µA | 0.51 µA | 0.30 µA | 0.94 µA |
| Power-down current, VDDA + VDDD + REF + controller lines, EN low, normal mode at gain 32 | ≤ 1 µA at tt, ≤ 10 µA | 0.51 µA | 0.31 µA | 1.00 µA |
| Wake-up, EN rising to OUT within 1 mV | ≤ 20 µs | 5.9 µs | 7.1 µs | 7.6 µs |

With fast transistors and high-ohm resistors at 125 C, the VDDA rising
threshold falls below 2.0 V and the VDDD-good falling threshold below
0.7 V, so both ranges fail at that crossing.

The thresholds are read on ramps of about 1.5 ms. The comparators run on
tens of nA and lag a moving supply by several µs, so part of the hysteresis
printed is lag: a VDDD loss in 1 µs is seen 0.4 to 1.5 µs after VDDD passes
0.7 V (ls_supv alone, doc/failures.md F30), and a VDDA dip to 2.0 V about
10 µs after VDDA gets there. A dip shorter than that leaves the amplifier
enabled, where it works down to VDDA 2.0 V.

![Wake-up](img/wake_up.png)

OUT after EN rises, gain 32, zero input, at the three corners (pdown bench
of the clean-clone signoff run of commit 51bff35, extracted core). The band is ± 1 mV about the
enabled operating point.

VDDD_OK is VDDD-good at VDDD level. The controller's reset is RST_N ANDed
with VDDD_OK, so a VDDD loss clears the test word as RST_N does, and a
frame sent while VDDD_OK is low is ignored. VDDD_OK reads low whenever VDDA
is absent, so a controller that is powered first is held in reset until the
supervisor runs. The test word is therefore volatile: the host must send
its frame again after every VDDD loss and every reset.

Three sequences are run with the controller co-simulated and its reset
wired as on silicon (seq_late, seq_vddd_loss and seq_brownout benches,
extracted core, the clean-clone signoff run of commit 51bff35). In each,
no switch gate may stand above 0.3 V without the controller asking for it,
with 2 µs allowed after a request ends, ATEST_IN may carry at most 1 µA
while neither St is asked, and OUT must be back within 1 mV of its point
within 20 µs of the supply's return. The table gives the worst corner. The
brown-out misses its first row at ss_cold, where the test-bus PMOS counts
as on for 0.27 µs at the wake-up (its gate follows VSW up from 0 V while
OUT rises ahead of it); the row stands open.

| Sequence | Switches on unasked | ATEST_IN, St not asked | Controller after | OUT back within 1 mV |
|---|---|---|---|---|
| VDDD 1 ms after a 10 µs VDDA ramp | 0 | 0.16 µA | normal mode | 8.7 µs |
| VDDD lost for 100 µs in SHORT, RST_N high | 0 | 0.70 µA | normal mode | 8.2 µs |
| VDDA through 2.0 V for 40 µs | 1 at ss_cold, open | 0.70 µA | normal mode | 8.8 µs |

