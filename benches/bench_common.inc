* ==========================================================================
* bench_common.inc : supplies, sources and loads of the bench
* ==========================================================================
* Expects .param vcm vdiff from the deck. INN sits at vcm and INP at
* vcm + vdiff.

* supplies
VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vddd}

* shunt pins through 1 ohm; VINP rides on VINN so that a sweep of VINN
* moves the common mode alone
VINN  inns  0 {vcm}
VINP  inps  inns {vdiff}
RINP  inps  inp  1
RINN  inns  inn  1

* REF from 1.2 V through rref, 1 kohm unless a run sets it
.param rref=1k
VREF  refs  0 1.2
RREF  refs  ref  {rref}

* ATEST_IN through 100 ohm from VATI (bench_lines.inc)
RATI  atis  atest_in 100

* loads
CLOUT out   0 5p
RLOUT out   0 100k
CLAT  atest 0 10p
RLAT  atest 0 1meg

* controller lines at VDDD levels through 100 ohm, driven from
* bench_lines.inc or a deck's own sequence
RSEL4  sel4s  sel4  100
RSEL8  sel8s  sel8  100
RSEL16 sel16s sel16 100
RSEL32 sel32s sel32 100
RNP    nps    norm_p 100
RNN    nns    norm_n 100
RTP    tps    test_p 100
RTN    tns    test_n 100
RTB    tbs    tbus   100
