ledgersense cmrr: gain 32, V_cm swept from -0.2 to 0.5 V
* ==========================================================================
* cmrr.sp : DC common-mode rejection against the REF source
* ==========================================================================
.include $ROOT/cells/ledgersense.spice
.include $ROOT/benches/bench_common.inc
.include $ROOT/benches/bench_lines.inc
.param gain=32 mode=0 tbus=0 vcm=0 vdiff=0 vatest=0

XDUT vdda 0 vddd inp inn ref out atest_in atest
+ sel4 sel8 sel16 sel32 norm_p norm_n test_p test_n tbus ledgersense

.control
set numdgt = 10
set wr_vecnames
set wr_singlescale
* Both halves of the sweep start from V_cm = 0 V, because a fresh
* operating point at -0.2 V fails at ff_hot in some samples.
dc VINN 0 -0.2 -0.05
let out = v(out)
let refs = v(refs)
let cs = v(xdut.xloop.xcore.cs)
let fa = v(xdut.xloop.xcore.fa)
let fb = v(xdut.xloop.xcore.fb)
wrdata cmrr_sweep_low.txt out refs cs fa fb
dc VINN 0 0.5 0.05
let out = v(out)
let refs = v(refs)
let cs = v(xdut.xloop.xcore.cs)
let fa = v(xdut.xloop.xcore.fa)
let fb = v(xdut.xloop.xcore.fb)
wrdata cmrr_sweep_high.txt out refs cs fa fb
.endc
.end
