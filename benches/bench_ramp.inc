* ==========================================================================
* bench_ramp.inc : ramped supplies, loads and static controller lines
* ==========================================================================
* Expects .param tramp from the deck, and the deck's own VINN (node inns)
* and VINP (node inps). An op takes the dc values and a transient the
* ramps from 0 V.

* supplies
VDDA  vdda  0 dc {vdd}  pwl(0 0 {tramp} {vdd})
VDDD  vddd  0 dc {vddd} pwl(0 0 {tramp} {vddd})

* shunt pins through 1 ohm
RINP  inps  inp  1
RINN  inns  inn  1

* REF from 1.2 V through rref, 1 kohm unless a run sets it; ATEST_IN at
* 0 V through 100 ohm
.param rref=1k
VREF  refs  0 1.2
RREF  refs  ref  {rref}
VATI  atis  0 0
RATI  atis  atest_in 100

* loads
CLOUT out   0 5p
RLOUT out   0 100k
CLAT  atest 0 10p
RLAT  atest 0 1meg

* controller lines for gain 32 in normal mode, through 100 ohm. The high
* lines follow VDDD because the controller runs from it.
ESEL32 sel32s 0 vddd 0 1
ENP    nps    0 vddd 0 1
ENN    nns    0 vddd 0 1
VSEL4  sel4s  0 0
VSEL8  sel8s  0 0
VSEL16 sel16s 0 0
VTP    tps    0 0
VTN    tns    0 0
VTB    tbs    0 0
RSEL4  sel4s  sel4  100
RSEL8  sel8s  sel8  100
RSEL16 sel16s sel16 100
RSEL32 sel32s sel32 100
RNP    nps    norm_p 100
RNN    nns    norm_n 100
RTP    tps    test_p 100
RTN    tns    test_n 100
RTB    tbs    tbus   100
