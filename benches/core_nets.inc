* ==========================================================================
* core_nets.inc -- names of the core's inner nets
* ==========================================================================
* Sign-off rewrites this line for the extracted core, where the net is
* xcore.xbias_rbl, so one deck serves both views.  Decks name the net as
* MACRO.$core_rbl (save xm.xdut.$core_rbl).
.control
set core_rbl = xcore.xbias.rbl
.endc
