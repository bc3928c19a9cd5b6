* core_nets.inc: names of the nets inside the core that the benches read, for a bench to save and
* bias_guard.inc to check: the bias cell's R_B ends (rbh, rbl).  Sign-off writes xcore.xbias.rbh
* as xcore.xbias_rbh once the core is extracted (a net of the flattened core); these lines are
* where it does so, so that one deck serves the schematic and the drawn core.  A deck names a net
* as MACRO.$core_rbh, e.g. save xm.xdut.$core_rbh.
.control
set core_rbh = xcore.xbias.rbh
set core_rbl = xcore.xbias.rbl
.endc
