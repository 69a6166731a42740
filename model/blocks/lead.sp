* ==========================================================================
* lead.sp : capacitance of the lead capacitors at the corner
* ==========================================================================
* One cap_cmim of the size that ls_core's netlist gives XCLN, read at 1 MHz.
* model/fit.py sets lead_w and lead_l.

VTOP top 0 dc 0 ac 1
XLEAD top 0 cap_cmim w={lead_w} l={lead_l}

.control
set numdgt = 10
ac lin 1 1meg 1meg
let c_lead = abs(imag(i(vtop))) / (2 * pi * 1e6)
print c_lead > lead.txt
.endc
