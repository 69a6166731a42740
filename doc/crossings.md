# ledgersense crossing runs

The specification lets VDDA run from 3.0 to 3.6 V, VDDD from 1.08 to 1.32 V
and the junction from -40 to 125 C. The three sign-off corners tie each
process to one end of those ranges (tt at 3.3 V and 27 C, ss_cold at 3.0 V
and -40 C with the passives at wcs, ff_hot at 3.6 V and 125 C with the
passives at bcs), so some allowed points are never simulated in CI. These
crossings were run once, outside CI, with the shortest bench of each block.

Every figure of section 3 comes from `make crossings` on the
circuit of commit 81e7def, which predates ls_supv and the power-down
changes; the crossings have not been run since. The core
(ls_core) is simulated from its extracted layout (build/gds/ls_core.gds,
extracted by signoff with Magic). ls_bias, ls_ota2, ls_tmux and ls_lshift
are simulated from their schematics with the estimated wire capacitances of
cells/ledgersense.spice. Every run is nominal, with no mismatch sample.

## 1 Crossings

The five crossings and the way each one is reached are listed below.

| Crossing | MOS | Temperature | VDDA | VDDD | rppd and cmim | Run |
|---|---|---|---|---|---|---|
| ss_cold_vdda_high | ss | -40 C | 3.6 V | 1.08 V | wcs | ss_cold with `--at vdd=3.6` |
| ff_hot_vdda_low | ff | 125 C | 3.0 V | 1.32 V | bcs | ff_hot with `--at vdd=3.0` |
| ss_hot | ss | 125 C | 3.0 V | 1.08 V | wcs | ss_cold with `--at temp=125` |
| ss_passives_bcs | ss | -40 C | 3.0 V | 1.08 V | bcs | ss_cold, deck rerun with res_bcs and cap_bcs |
| ff_passives_wcs | ff | 125 C | 3.6 V | 1.32 V | wcs | ff_hot, deck rerun with res_wcs and cap_wcs |

The first three are plain `signoff sim` runs at a corner with one condition
moved. ss_cold_vdda_high is the level shifters' weakest point and
ff_hot_vdda_low leaves the input pair the least headroom.

signoff cannot set the resistor or capacitor corner apart from the corner
itself, so the last two crossings start from a `signoff sim` run at ss_cold
or ff_hot. In each run folder the two `.lib` lines of cornerRES.lib and
cornerCAP.lib in run.sp are switched to the opposite sections, and nothing
else in the deck changes. The script stops that run if either line is
missing or stands twice. signoff's files of the corner run are moved to
base/ in the same folder, because a deck that appends to its output (the op
bench prints with `>>`) would otherwise mix both runs. ngspice then reruns
the deck in that folder (`ngspice -b`, one thread, with the .spiceinit that
signoff wrote), and the bench's post runs from the project root with
SIGNOFF_TEMP set to the corner's temperature. The HBT and diode sections
stay at the corner's, and the design holds no HBT.

## 2 Benches

Each block is covered by its shortest bench, as listed below.

| Bench | Blocks | Judged figures |
|---|---|---|
| op | every block | transient fallbacks of six fresh operating points (gains 4 and 8, V_cm -0.2, 0 and 0.5 V) |
| startup | ls_bias | start-up time after 1 µs and 1 ms ramps, final bias current against a conducting point |
| stability | ls_core, ls_ota2 | phase margin at gain 4, test bus off and on |
| gain | ls_core, ls_ota2 | gain error at gain 32, over V_cm, and at gain 4 with the taps at -0.4 V |
| stleak | ls_tmux | ATEST_IN pin current with St off and INP at -0.45 V |
| testmode | ls_tmux | test-mode offset less normal-mode offset |
| system | ls_lshift and the whole circuit, ls_ctrl co-simulated | failed checks, worst gain error, worst switch Vgs or Vgd |

Each limit is the specification's row for that figure, read from
signoff/ledgersense.limits.toml and the project rows of
signoff/ledgersense.toml, and stretch rows are left out. A row that the
sign-off holds to tt alone (system.failures) still applies at every
crossing. Figures without a row are printed for information.

A run counts as failed, and never as met, when ngspice reports an error,
the log shows no analysis or a transient operating point fallback, the post
exits non-zero or prints no number, or signoff reports the run as void.

## 3 Results

All 35 runs finished, and every judged figure met its limit. The table
below holds every figure of build/crossings/table.md from the run, one
column for each crossing.

| Figure | Limit | ss_cold_vdda_high | ff_hot_vdda_low | ss_hot | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|
| op.fallbacks | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| op.out_err_max_mv | - | 4.4412 | 5.4635 | 4.3591 | 5.3146 | 4.5685 |
| startup.t_start_us | ≤ 20 us | 0.054207 | 1.615 | 1.7982 | 0.9466 | 0.82392 |
| startup.i_end_err_pct | ≤ 5 % | 4.6666e-08 | 2.5921e-08 | 5.7555e-08 | 7.951e-08 | 2.2752e-08 |
| stability.pm_deg | ≥ 55 deg | 84.082 | 75.241 | 84.325 | 76.205 | 82.871 |
| stability.fc_khz | - | 993.03 | 1214.9 | 904.86 | 1351.3 | 885.82 |
| stability.pm_tbus_deg | ≥ 55 deg | 78.615 | 69.671 | 79.216 | 70.293 | 77.857 |
| stability.fc_tbus_khz | - | 983.3 | 1203.6 | 895.54 | 1337 | 878.39 |
| gain.gain_err_pct | ≤ 1 % | 0.020723 | 0.02812 | 0.0062657 | 0.016146 | 0.0077695 |
| gain.gain_err_vcm_pct | ≤ 1 % | 0.021715 | 0.039332 | 0.020613 | 0.018125 | 0.012957 |
| gain.gain_err_leak_g4_pct | ≤ 1 % | 0.079555 | 0.19976 | 0.048445 | 0.092014 | 0.2101 |
| stleak.iatest_ua | ≤ 1 uA | 4.9582e-08 | 0.0091236 | 0.00058929 | 5.0514e-08 | 0.0091182 |
| stleak.ilp_junction_ua | - | 0.00055114 | 2.9259 | 2.9259 | 0.00055111 | 2.926 |
| testmode.dvos_uv | ≤ 100 uV | 1.8913 | 4.6339 | 7.4736 | 4.6346 | 2.8357 |
| testmode.vos_short_mv | - | -0.13523 | -0.18467 | -0.142 | -0.15535 | -0.16111 |
| testmode.vos_normal_mv | - | -0.13334 | -0.18003 | -0.13453 | -0.15072 | -0.15827 |
| system.failures | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| system.gain_err_max_pct | ≤ 1 % | 0.079606 | 0.19976 | 0.077458 | 0.092053 | 0.2101 |
| system.oxide_max_v | ≤ 3.6 V | 3.4559 | 2.9572 | 2.9718 | 2.9938 | 3.4205 |

The smallest margin is the switch gate stress, which follows VDDA. It reads
3.46 V at ss_cold_vdda_high and 3.42 V at ff_passives_wcs, both at 3.6 V,
against the limit of 3.6 V. The lowest phase margin is 69.7° with the test
bus on at ff_hot_vdda_low, and the largest gain error is 0.21% in the
tap-leakage case at ff_passives_wcs.

## 4 Failures

No run of `make crossings` failed, and no log of the 35 runs, nor of the
ff_hot and ss_cold runs that the last two crossings start from, shows
ngspice's transient operating point fallback.

`make crossings` does not run the uvlo bench, so the supply supervisor
(ls_supv) has no figure in the table above. Two of its rows fail at
ff_passives_wcs. This was seen in slow VDDA and VDDD sweeps of ls_supv
alone (schematic, loaded as at the top level), which are not among the
project's benches and were not repeated with `make crossings`:

| Row | Limit | At ff_passives_wcs |
|---|---|---|
| VDDA under-voltage threshold, rising (uv_rise) | 2.0 to 2.8 V | below 2.0 V |
| VDDD-good threshold, falling (vddd_good_fall) | 0.7 to 1.0 V | below 0.7 V |

Each trip compares an rhigh strip current against one MOS threshold, so
high-ohm strips with fast devices at 125 C move both trips down. Both rows
stand open in signoff/pending.

## 5 Running the crossings

`make crossings` builds the controller model and the core's GDS, then runs
scripts/crossings.py, which runs at most two simulations at a time and took
9 minutes of wall time for the run above. Each crossing gets its own folder under
build/crossings/, with signoff.log and one run folder per bench, and the
whole table is written to build/crossings/table.md and printed before the
script exits. The exit status is 1 when any run failed or any figure missed
its limit. `--crossing NAME` and `--bench NAME` run a subset while working.
The crossings must be run again after any change to a cell or a bench.
