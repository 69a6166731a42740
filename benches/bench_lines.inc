* ==========================================================================
* bench_lines.inc : controller lines and ATEST_IN held at fixed levels
* ==========================================================================
* Expects .param gain mode tbus vatest from the deck; mode 0 is normal,
* 1 SHORT, 2 FORCE.

VSEL4  sel4s  0 {gain == 4  ? vddd : 0}
VSEL8  sel8s  0 {gain == 8  ? vddd : 0}
VSEL16 sel16s 0 {gain == 16 ? vddd : 0}
VSEL32 sel32s 0 {gain == 32 ? vddd : 0}
VNP    nps    0 {mode == 0 ? vddd : 0}
VNN    nns    0 {mode == 0 || mode == 2 ? vddd : 0}
VTP    tps    0 {mode == 0 ? 0 : vddd}
VTN    tns    0 {mode == 1 ? vddd : 0}
VTB    tbs    0 {tbus * vddd}
VATI   atis   0 {vatest}
