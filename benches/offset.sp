ledgersense offset: gain 32, V_cm 0 V, against the REF source
* ==========================================================================
* offset.sp : input offset and input-pair headroom
* ==========================================================================
.include $ROOT/cells/ledgersense.spice
.include $ROOT/benches/bench_common.inc
.param gain=32 mode=0 tbus=0 vcm=0 vdiff=0 vatest=0

XDUT vdda 0 vddd inp inn ref out atest_in atest
+ sel4 sel8 sel16 sel32 norm_p norm_n test_p test_n tbus ledgersense

.control
* offset at zero input
op
let out = v(out)
let refs = v(refs)
print out refs > offset_op.txt

* pair headroom at V_cm -0.2 V, negative full scale
alterparam vcm = -0.2
alterparam vdiff = -0.031
reset
op
let cs = v(xdut.xloop.xcore.cs)
let fa = v(xdut.xloop.xcore.fa)
let fb = v(xdut.xloop.xcore.fb)
print cs fa fb > offset_margin.txt
.endc
.end
