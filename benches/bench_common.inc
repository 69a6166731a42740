* ==========================================================================
* bench_common.inc : supplies, sources and loads of the bench
* ==========================================================================
* Expects .param gain mode tbus vcm vdiff vatest from the deck; mode 0 is
* normal, 1 SHORT, 2 FORCE. INN sits at vcm and INP at vcm + vdiff.

* supplies
VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vddd}

* shunt pins through 1 ohm; VINP rides on VINN so that a sweep of VINN
* moves the common mode alone
VINN  inns  0 {vcm}
VINP  inps  inns {vdiff}
RINP  inps  inp  1
RINN  inns  inn  1

* REF from 1.2 V through 1 kohm
VREF  refs  0 1.2
RREF  refs  ref  1k

* ATEST_IN through 100 ohm
VATI  atis  0 {vatest}
RATI  atis  atest_in 100

* loads
CLOUT out   0 5p
RLOUT out   0 100k
CLAT  atest 0 10p
RLAT  atest 0 1meg

* controller lines at VDDD levels through 100 ohm
VSEL4  sel4s  0 {gain == 4  ? vddd : 0}
VSEL8  sel8s  0 {gain == 8  ? vddd : 0}
VSEL16 sel16s 0 {gain == 16 ? vddd : 0}
VSEL32 sel32s 0 {gain == 32 ? vddd : 0}
VNP    nps    0 {mode == 0 ? vddd : 0}
VNN    nns    0 {mode == 0 || mode == 2 ? vddd : 0}
VTP    tps    0 {mode == 0 ? 0 : vddd}
VTN    tns    0 {mode == 1 ? vddd : 0}
VTB    tbs    0 {tbus * vddd}
RSEL4  sel4s  sel4  100
RSEL8  sel8s  sel8  100
RSEL16 sel16s sel16 100
RSEL32 sel32s sel32 100
RNP    nps    norm_p 100
RNN    nns    norm_n 100
RTP    tps    test_p 100
RTN    tns    test_n 100
RTB    tbs    tbus   100
