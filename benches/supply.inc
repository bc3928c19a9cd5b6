* ==========================================================================
* supply.inc -- supply with node 0 at vdd
* ==========================================================================
* Node 0 is vdd, because gmin stepping returns every node to node 0 and, from
* vss, the nodes beside R_B would starve the bias.  Every source is referred
* to vss, so fixed levels are read against v(vss).
vdd  vdd vss {vdd}
vgnd vdd 0   0
