* bias_guard.inc: no figure unless the bias runs (design review D5).  A constant-gm cell also has
* a zero-current solution, and an operating point there gives an offset of 0 mV and almost no
* noise.  After the deck's op (or transient), this compares the bias current of each instance the
* deck lists in `biased` (the path of each macro, e.g. xm.xdut) with that of xref, a bias cell of the same corner on
* the deck's supply, from the voltage across R_B (vdd less the bias cell's net rbl; xref may sit on
* a supply of its own, named in ref_supply): each within 10%, and xref's at least 20 mV (about 1.3 uA; started, it is
* over 150 mV at every corner).  After a transient it reads the window guard_from..guard_to, which
* the deck sets.  The nets' names inside the core come from core_nets.inc.  Prints ib_ratio (the
* farthest from 1 of the instances).
.control
if $?ref_supply
  let ib_ref_v = v($ref_supply) - v(xref.rbl)
else
  let ib_ref_v = v(vdd) - v(xref.rbl)
end
let ib_ratio = 1
foreach inst $biased
  let ib_inst_v = v(vdd) - v({$inst}.{$core_rbl})
  if $?guard_from
    let in_window = (time ge $guard_from) * (time le $guard_to)
    let ib_now = vecmax(ib_inst_v * in_window) / vecmax(ib_ref_v * in_window)
    let ib_ref_now = vecmax(ib_ref_v * in_window)
  else
    let ib_now = ib_inst_v / ib_ref_v
    let ib_ref_now = ib_ref_v
  end
  if ib_ref_now lt 0.02
    echo "error: the reference bias xref is not running ($&ib_ref_now V across R_B)"
    quit 1
  end
  if abs(ib_now - 1) gt 0.1
    echo "error: the bias of $inst runs at $&ib_now of the started current: no figure"
    quit 1
  end
  if abs(ib_now - 1) gt abs(ib_ratio - 1)
    let ib_ratio = ib_now
  end
end
print ib_ratio
.endc
