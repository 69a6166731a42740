* ==========================================================================
* bias.sp : supply current of the bias and the level shifters
* ==========================================================================
.param gain=32 mode=0 tbus=0
.include fixture.inc

.control
set numdgt = 10
op
let idd_bias = -i(vddb)
let idd_shift = -i(vdda)
print idd_bias idd_shift > bias.txt
.endc
