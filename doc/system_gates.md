# Gate-level system run

The system bench (benches/system.sp) co-simulates the test-mode controller
with the whole circuit through d_cosim. `make system-gates` runs it once at
tt with the routed gate netlist of the controller in place of
rtl/ls_ctrl.sv. The run is made outside CI and its result is recorded here.

## 1 Set-up

scripts/system_gates.sh copies the project, without build/ and .git, to
build/system_gates/root. It places the drawn core at build/gds/ls_core.gds in
the copy and compiles the gate-level model to build/ls_ctrl.vvp there, which
is the file that the d_cosim model of sim/ls_ctrl.spice loads
($ROOT/build/ls_ctrl.vvp). The project's own build keeps the RTL model. The
script then runs the bench in the copy:

    signoff sim signoff/ledgersense.toml system --corner tt --samples 0

The model and the circuit around it are listed below.

| Item | Value |
|---|---|
| Netlist | build/flow/results/ihp-sg13g2/ls_ctrl/base/6_final.v from `make flow`, 127 cell instances with 35 sg13g2_dfrbpq_1, no power pins, sha1 df112438540f |
| Cell models | sg13g2_stdcell.v and sg13g2_udp.v under $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog |
| Top module | sim/ls_ctrl_gates.v, which puts the netlist's ports back in the RTL's order and carries the timescale (1 ns / 1 ps) |
| Compiler | Icarus Verilog 13.0, `iverilog -g2012 -s ls_ctrl_gates` |
| Delays | none annotated: the cells' specify paths are zero and no SDF is read, so the bridges' 1 ns in sim/ls_ctrl.spice are the only logic delays |
| Analog netlist | ls_core extracted by Magic from its layout, the other blocks schematic |
| Corner | tt, VDDA 3.3 V, VDDD 1.2 V, 27 C, no mismatch sample |

Icarus prints "sorry: ifnone with an edge-sensitive path is not supported"
for some cells' specify blocks. Those lines only concern path delays, which
are zero here.

## 2 Results

The gate-level run is compared below with the same bench run on the RTL
model in the project's root on the same revision.

| Figure | Gates | RTL | Limit |
|---|---|---|---|
| Failed checks of the 18 scheduled | 0 | 0 | 0 |
| Worst gain error of the four gains | 0.0851% | 0.0851% | ≤ 1.0% |
| Worst switch Vgs or Vgd | 3.209 V | 3.209 V | ≤ 3.6 V |

The waveforms that the two runs saved (system_wave.txt, 40 nodes at 15,142
points) are identical byte for byte.

## 3 Coverage

The run shows the function of the routed netlist in the circuit, not its
timing, which the flow's slack rows cover (flow_setup_slack and
flow_hold_slack, `make flow`). It was run at tt only, and the gate-level
model is not part of CI.
