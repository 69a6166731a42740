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
* The input steps to -31 mV and the common mode walks down from 0 V in one
* nested DC sweep, because a fresh operating point at -0.2 V fails at
* ff_hot in some samples.
dc VINP 0 -0.031 -0.031 VINN 0 -0.2 -0.01
let last = length(v(out)) - 1
let cs = v(xdut.xloop.xcore.cs)[last]
let fa = v(xdut.xloop.xcore.fa)[last]
let fb = v(xdut.xloop.xcore.fb)[last]
let refs = v(refs)[last]
print cs fa fb refs > offset_margin.txt
.endc
.end
