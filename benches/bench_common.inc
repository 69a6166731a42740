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

* Start the operating point near the circuit's own solution. Without it
* gmin and source stepping both fail at ff_hot, mostly in the loop of the
* switch-rail follower, and ngspice falls back to a transient operating
* point that takes 20 to 50 s or fails.
.nodeset v(out)=1.2 v(xdut.xloop.vsw)={vdd-0.5}
.nodeset v(xdut.xloop.xcore.gp)=0.03 v(xdut.xloop.xcore.gn)=0.03
.nodeset v(xdut.xloop.vbp)={vdd-1.1} v(xdut.xloop.vbn)=0.94
.nodeset v(xdut.xloop.vbnc)=1.35 v(xdut.xloop.vbpc)={vdd-1.7}
.nodeset v(xdut.xloop.v1)=0.85 v(xdut.xloop.xcore.cs)=1.4
.nodeset v(xdut.xloop.xcore.fa)=0.5 v(xdut.xloop.xcore.fb)=0.5
.nodeset v(xdut.xloop.xshift.fb)={vdd-0.9} v(xdut.xloop.xshift.gref)={vdd-1.35}
.nodeset v(xdut.xloop.xshift.ref)={vdd-0.53} v(xdut.xloop.xshift.vdmp)={vdd-0.53}
.nodeset v(xdut.xloop.xshift.bias)=0.9
