* supply.inc: the supply, with node 0 at vdd
* Node 0 is vdd, not vss, because gmin stepping returns every node to node 0: from vss the nodes
* beside the bias's R_B (near vdd) draw about its unit current and starve it.  Every source is
* referred to vss, and a voltage compared with a fixed level is read against v(vss).
vdd vdd vss {vdd}
vgnd vdd 0 0
