* ==========================================================================
* code.inc -- trim search of a whole-macro bench
* ==========================================================================
* Every whole-macro bench runs at the code that the trim bench's rule picks at
* 27 C and 3.3 V on its own corner and sample (D4).  The deck must first set
* up supply.inc, the params code, m1, m2, m3, mo and pd0, and one fixture xm
* whose output is out, fed by a source with ac 1.
* The search leaves code at the chosen one, vdd at the corner's and the mode
* at band-pass with pd0 = 0, so the deck must then set its own mode and pd0
* and reset.
.control

* keepopinfo, so that ready is read from each .ac's own operating point
option keepopinfo
set filetype=binary

* band-pass at 27 C and 3.3 V
let vdd_corner = @vdd[dc]
alterparam vdd=3.3
alterparam m1=0
alterparam m2=1
alterparam m3=0
alterparam mo=1
alterparam pd0=0

* one .ac a code until biquad.trim chooses
set next_k = 0
repeat 16
  alterparam code=$next_k
  reset
  set temp=27
  set plot_before = $curplot
  ac dec 40 200k 5meg
  strcmp plot_same $curplot $plot_before
  if $plot_same = 0
    echo "error: the band-pass search ran no new analysis at code $next_k"
    quit 1
  end
  * rdyb as the vgs of clamp xk1's inverter nmos (D5)
  let rdyb_op = @n.xm.xdut.xk1.xm4.nsg13_hv_nmos[vgs]
  if rdyb_op gt 1.65
    echo "error: the bias did not report ready at code $next_k of the search (review D5)"
    quit 1
  end
  let code_run = real(frequency) * 0 + $next_k
  write code_{$next_k}.raw v(out) v(xm.vin) code_run
  shell rm -f code.raw
  shell python3 $ROOT/benches/code.py
  load code.raw
  let next_run = next_code
  set next_k = "$&next_run"
  if $next_k lt 0
    break
  end
end
if $next_k ge 0
  echo "error: the band-pass search ran 16 times without choosing a code"
  quit 1
end

* chosen code at the corner's supply
let code = trim_code
alterparam code=$&code
alterparam vdd=$&vdd_corner
print code
.endc
