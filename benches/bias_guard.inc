* ==========================================================================
* bias_guard.inc -- no figure unless the bias runs
* ==========================================================================
* A constant-gm cell also has a zero-current state, in which the offset reads
* 0 mV and the noise almost none (D5).  Each macro listed in biased must carry
* within 10% of the current of xref, a bias cell on vdd or on ref_supply, read
* across R_B.  After a transient, the deck sets the window guard_from..guard_to.
.control

* reference current
if $?ref_supply
  let ib_ref_v = v($ref_supply) - v(xref.rbl)
else
  let ib_ref_v = v(vdd) - v(xref.rbl)
end

* each macro against it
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
  * xref started is over 150 mV at every corner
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
