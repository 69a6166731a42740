ledgersense testprog: test program's offset and gain against normal mode
* ==========================================================================
* testprog.sp : test-mode readings beside the normal-mode figures
* ==========================================================================
.include $ROOT/cells/ledgersense.spice
.include $ROOT/benches/bench_common.inc
.param gain=32 mode=0 tbus=0 vcm=0 vdiff=0 vatest=0

XDUT vdda 0 vddd inp inn ref out atest_in atest
+ sel4 sel8 sel16 sel32 norm_p norm_n test_p test_n tbus ledgersense

.control
set numdgt = 10

* normal mode, V_cm 0 V, inputs -20, 0 and +20 mV
dc VINP -0.02 0.02 0.02
let out_low = v(out)[0]
let out_zero = v(out)[1]
let out_high = v(out)[2]
let refs_low = v(refs)[0]
let refs_zero = v(refs)[1]
let refs_high = v(refs)[2]
let in_low = v(inps)[0] - v(inns)[0]
let in_zero = v(inps)[1] - v(inns)[1]
let in_high = v(inps)[2] - v(inns)[2]
print out_low out_zero out_high refs_low refs_zero refs_high in_low in_zero in_high > testprog_normal.txt

* SHORT with the test bus on, ATEST_IN at the normal common mode
alterparam mode = 1
alterparam tbus = 1
reset
op
let ref_source = v(refs)
let atest_short = v(atest)
print ref_source atest_short > testprog_readings.txt

* FORCE with the test bus on, INN at 0 V, ATEST_IN at 0 V and at 0.6 of
* full scale over gain 32, both inside the test mode's 0 to 0.5 V. Each
* reading is a fresh operating point, as in the testmode bench, because a DC
* sweep from 0 V needed the transient fallback at its first point in one
* mismatch sample at tt where a plain op converged.
alterparam mode = 2
reset
op
let atest_in_1 = v(atest_in)
let atest_1 = v(atest)
let source_1 = v(atis)
let refs_1 = v(refs)
print atest_in_1 atest_1 >> testprog_readings.txt
print source_1 refs_1 > testprog_checks.txt

alterparam vatest = 0.01875
reset
op
let atest_in_2 = v(atest_in)
let atest_2 = v(atest)
let source_2 = v(atis)
let refs_2 = v(refs)
print atest_in_2 atest_2 >> testprog_readings.txt
print source_2 refs_2 >> testprog_checks.txt
.endc
.end
