* core_nets.inc: names of the nets inside the core that the benches read, for a bench to save and
* bias_guard.inc to check: rbl, the bias cell's R_B end away from vdd (R_B's other end is vdd).
* Sign-off writes xcore.xbias.rbl as xcore.xbias_rbl once the core is extracted (a net of the flattened core); these lines are
* where it does so, so that one deck serves the schematic and the drawn core.  A deck names a net
* as MACRO.$core_rbl, e.g. save xm.xdut.$core_rbl.
.control
set core_rbl = xcore.xbias.rbl
.endc
