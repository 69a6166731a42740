# ledgersense

ledgersense is a programmable-gain current-sense amplifier for the low-side
shunt of a battery fuel gauge, built on IHP SG13G2 with sg13_hv devices. A
difference amplifier on two matched rppd ladders sits around a two-stage Miller
OTA, and the gain of 4, 8, 16 or 32 is chosen by Kelvin taps. The tap switches
sit at the OTA gates and carry no signal current, so their resistance sets no
gain. A keyed serial port puts the amplifier into a production test mode that
ties both ladder inputs to ATEST_IN and routes the output to the ATEST bus. The
amplifier runs from VDDA = 3.0 to 3.6 V and VDDD = 1.2 V ± 10%, from -40 to
125 C.

## 1 Block diagram

The output is Vout = V(REF) + G (V(INP) - V(INN)).

```
 INP ──[Sn_p]──┬── ladder P (33 x 9.08 kΩ) ──────────── REF
 ATEST_IN ─[St_p]┘   taps T4 T8 T16 T32 ──[T-switch]──► OTA (+)
 INN ──[Sn_n]──┬── ladder N (33 x 9.08 kΩ) ──────────── OUT
 ATEST_IN ─[St_n]┘   taps T4 T8 T16 T32 ──[T-switch]──► OTA (-)

 OTA: PMOS pair ─► NMOS folded cascode ─► PMOS cascode mirror ─► v1
      ─► NMOS common source with cap_cmim Miller capacitor ─► OUT
 OUT ──[transmission gate]──► ATEST
 ls_bias: rppd beta multiplier with start-up ─► vbp vbn vbpc vbnc
 GAIN[1:0] SCK SDI SEN RST_N ─► ls_ctrl (VDDD) ─► ls_lshift (VSW rail) ─► switch gates
```

Each leaf block is one SPICE subcircuit in cells/. The top level
cells/ledgersense.spice connects them and carries estimated wire capacitances.

| Cell | Contents |
|---|---|
| ls_bias | constant-gm beta multiplier on rppd, start-up, cascode bias lines |
| ls_core | PMOS pair and tail, NMOS folding sinks and cascodes, PMOS cascode mirror, both ladders with dummies, 8 T-switch Kelvin taps, lead capacitors |
| ls_ota2 | NMOS common-source stage, PMOS source, Miller capacitor with nulling resistor |
| ls_tmux | input switches Sn, test switches St, ATEST transmission gate, break-before-make interlock |
| ls_lshift | switch rail VSW (VDDA - 0.45 to 0.61 V) and 9 level shifters from VDDD |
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

A test frame is 16 bits, MSB first, while SEN is high: the key 0xA5, then the
test word. A wrong key, a frame of other than 16 bits or RST_N low returns
normal mode.

| Word bit | Name | Effect |
|---|---|---|
| 0 | SHORT | both ladder inputs on ATEST_IN |
| 1 | FORCE | ladder P on ATEST_IN, ladder N on INN |
| 2 | TBUS | OUT driven onto ATEST |
| 3 | GOVR | gain from bits 5:4 instead of the GAIN pins |
| 5:4 | GSEL | gain code under GOVR |
| 7:6 | reserved | must be 0, else the word is refused |

## 3 Results

The table below gives the worst figure over the three corners (tt 3.3 V 27 C,
ss_cold 3.0 V -40 C, ff_hot 3.6 V 125 C) from `signoff run
signoff/ledgersense.toml` on this revision, which writes the full table to
build/signoff/ledgersense/spec/table.md. Every figure comes from the
schematic, simulated with the kit's junction areas and estimated wire loads.
No layout is drawn yet, so none comes from an extracted netlist, and the
Verilog-A model does not exist yet. The run ends in SIGNOFF OPEN.

| Figure | Limit | Worst | Where |
|---|---|---|---|
| Input offset at gain 32, sigma of 30 samples | ≤ 1.0 mV | 0.776 mV | ff_hot |
| Gain error at gain 32 | ≤ 1.0% | 0.022% | ff_hot |
| Gain error at gain 32, V_cm -0.2 to 0.5 V | ≤ 1.0% | 0.027% | ff_hot |
| Gain error at gain 4, taps at -0.4 V (leakage case) | ≤ 1.0% | 0.080% | ss_cold |
| DC CMRR at gain 32, worst of 30 samples | ≥ 60 dB | 69.7 dB | ff_hot, sample 8 |
| Phase margin at gain 4 | ≥ 55° | 73.1° | ff_hot |
| Phase margin at gain 4, test bus on | ≥ 55° | 67.6° | ff_hot |
| -3 dB bandwidth at gain 32 | ≥ 100 kHz | 116 kHz | ss_cold |
| Test-mode offset less normal-mode offset | ≤ 100 µV | 4.8 µV | ss_cold |
| VDDA supply current, zero input | ≤ 350 µA | 161 µA | tt |
| Whole circuit, failed checks | 0 | 0 | tt |
| Whole circuit, worst gain error of the four gains | ≤ 1.0% | 0.089% | ff_hot |
| Worst switch Vgs or Vgd, whole circuit | ≤ 3.6 V | 3.45 V | ff_hot |
| Bias start-up time, 1 µs and 1 ms ramps | ≤ 20 µs | 1.22 µs | ff_hot |
| Bias current at the end of the ramps against the conducting point | ≤ 5% | < 1e-7 % | all |
| Input pair Vsd margin, gates at -0.19 V | ≥ 0 mV | 529 mV | ff_hot |
| Input noise at 10 kHz, gain 32 (stretch) | ≤ 35 nV/√Hz | 49.5 nV/√Hz, missed | tt |
| DC CMRR, worst of 30 samples (stretch) | ≥ 80 dB | 69.7 dB, missed | ff_hot, sample 8 |
| Model gain against transistors | ≤ 0.2% | not built | - |

## 4 Use

Two commands set up and check the design:

| Command | Does |
|---|---|
| `make run` | builds the controller and simulates every bench of the whole circuit at tt, printing its figures |
| `make test` | what CI runs: the controller's Icarus smoke test, the generator checks, the measurement tests and `signoff run` on each configuration in signoff/ |

The project needs these tools on the path: ngspice with OSDI and d_cosim,
Icarus Verilog (iverilog, vvp), yosys, Python 3 with numpy and pytest, and
`signoff`, the sign-off command installed on the machine. `signoff` judges
every row of the specification. Only its last line SIGNOFF PASS means signed
off. The run ends in SIGNOFF OPEN while items stand in signoff/pending, which
`make test` prints.

.ci/run installs make and the Python packages and then calls `make test`.
On a clean clone with an empty HOME, .ci/run took 367 s of wall time on 8
cores, of which the spec check of `signoff run` took 365 s.

## 5 Open items

signoff/pending lists every row not met and every part not built yet: the drawn
and extracted core, the Verilog-A model and its bench, the controller's full
bench, reset test and OpenROAD flow, the test program, the four planted faults,
the datasheet and the crossing runs. The noise and CMRR stretch rows are
missed and gate nothing (section 3).

At ff_hot some operating points of the offset, gain, cmrr, stability and
testmode benches converge only through ngspice's transient fallback, and
`signoff run` prints a note for each such bench. doc/failures.md (F3, F4)
gives the cause as far as it was found and the settings that make every
mismatch sample converge.

doc/design_review.rst keeps the review of the plan with the bench that covers
each finding, and doc/failures.md the design failures met so far.
