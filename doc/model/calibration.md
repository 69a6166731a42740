# Model calibration through the test program

This page is written by `make calibration` (model/runs.py calibration) from the runs under build/model_runs; edit the script, not the page.

Each corner's model card is run with an offset added to its fitted vos and a gain error set on both ladders' gain-32 taps. In normal mode the model's own offset (INP = INN = 0 V, against the REF source) and gain (± 20 mV) are read. The same card then gives the test program its SHORT reading and two FORCE readings (ATEST_IN at 0 and 18.75 mV, test bus on, ATEST into 10 pF || 1 MOhm), and testprog computes offset and gain from them.

| Corner | Added offset (mV) | Gain shift (%) | Model offset (uV) | Test program (uV) | Difference (uV) | Model gain | Test program gain | Difference (%) |
|---|---|---|---|---|---|---|---|---|
| tt | -1.0 | +0.0 | -1175.4 | -1169.5 | +5.89 | 32.0038 | 31.9923 | -0.0360 |
| tt | +0.0 | +0.0 | -144.1 | -147.1 | -2.94 | 32.0038 | 31.9923 | -0.0360 |
| tt | +1.0 | +0.0 | 886.9 | 875.3 | -11.57 | 32.0038 | 31.9923 | -0.0360 |
| tt | +0.0 | +0.5 | -143.5 | -146.4 | -2.93 | 32.1637 | 32.1521 | -0.0360 |
| tt | +0.5 | -0.5 | 370.9 | 363.6 | -7.30 | 31.8439 | 31.8324 | -0.0360 |
| ss_cold | -1.0 | +0.0 | -1157.2 | -1155.0 | +2.15 | 32.0058 | 31.9944 | -0.0356 |
| ss_cold | +0.0 | +0.0 | -126.0 | -130.9 | -4.89 | 32.0058 | 31.9944 | -0.0356 |
| ss_cold | +1.0 | +0.0 | 905.1 | 893.3 | -11.83 | 32.0058 | 31.9944 | -0.0356 |
| ss_cold | +0.0 | +0.5 | -125.4 | -130.3 | -4.87 | 32.1657 | 32.1543 | -0.0356 |
| ss_cold | +0.5 | -0.5 | 389.0 | 380.7 | -8.35 | 31.8458 | 31.8345 | -0.0356 |
| ff_hot | -1.0 | +0.0 | -1221.8 | -1212.5 | +9.26 | 31.9927 | 31.9788 | -0.0433 |
| ff_hot | +0.0 | +0.0 | -190.6 | -193.0 | -2.33 | 31.9928 | 31.9787 | -0.0439 |
| ff_hot | +1.0 | +0.0 | 840.5 | 826.6 | -13.90 | 31.9929 | 31.9786 | -0.0446 |
| ff_hot | +0.0 | +0.5 | -190.0 | -192.3 | -2.31 | 32.1526 | 32.1385 | -0.0439 |
| ff_hot | +0.5 | -0.5 | 324.3 | 316.2 | -8.11 | 31.8330 | 31.8190 | -0.0443 |

Over these 15 runs the test program's offset is within 13.90 uV of the model's own and its gain within 0.0446%. Under FORCE ladder N stays on INN while ladder P takes ATEST_IN through St, and the test bus passes ATEST through its gate into 1 MOhm, so both readings carry small terms of their own.
