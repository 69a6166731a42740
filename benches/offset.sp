ledgersense offset: gain 32, V_cm 0 V, against the REF source
* ==========================================================================
* offset.sp : input offset and input-pair headroom
* ==========================================================================
.include $ROOT/cells/ledgersense.spice
.include $ROOT/benches/bench_common.inc
.include $ROOT/benches/bench_lines.inc
.param gain=32 mode=0 tbus=0 vcm=0 vdiff=0 vatest=0

XDUT vdda 0 vddd inp inn ref out atest_in atest
+ sel4 sel8 sel16 sel32 norm_p norm_n test_p test_n tbus ledgersense

.control
* One nested DC sweep from zero input gives both figures, so each sample
* solves one operating point from scratch. Its first point (V_cm 0 V, zero
* input) is the offset. The input then steps to -31 mV and the common mode
* walks down to -0.2 V, where the pair's headroom is read.
dc VINP 0 -0.031 -0.031 VINN 0 -0.2 -0.01
let last = length(v(out)) - 1
let cs = v(xdut.xloop.xcore.cs)[last]
let fa = v(xdut.xloop.xcore.fa)[last]
let fb = v(xdut.xloop.xcore.fb)[last]
let refs_end = v(refs)[last]
let out_zero = v(out)[0]
let refs_zero = v(refs)[0]

* the files name their values as the nodes
let out = out_zero
let refs = refs_zero
print out refs > offset_op.txt
let refs = refs_end
print cs fa fb refs > offset_margin.txt
.endc
.end
