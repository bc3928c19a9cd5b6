* code.inc: every whole-macro bench runs at the code that the trim picks at 27 C and 3.3 V on its
* own corner and mismatch sample (design review D4), by the trim bench's rule: the band-pass .ac
* at a code, then benches/code.py (biquad.trim) says which code to run next (codes 0 and 15,
* then the code that the bracket's ends put at 1.00 MHz by interpolation on 1/f0; about four
* runs) or which it chose, and that comes back as a vector.
* The deck, before it includes this: supply.inc (the source vdd at {vdd}); .params code, m1 m2 m3
* mo (its instances' mode pins) and pd0 (the level of pd before any release, 1 = down); one
* fixture xm whose output net is out, fed by a source with ac 1.  This sets band-pass and pd0 = 0
* for the search, then leaves code at the chosen one and vdd at the corner's: the deck puts back
* its own mode and pd0 and resets.  Each run proves the bias runs by its ready output (review
* D5), else no figure.  Prints code.
* keepopinfo keeps each .ac's own operating point, so ready is read from the analysis that gave
* the figure (rdyb, the clamps' enable, at the gate of clamp xk1's inverter nmos, whose vgs is
* v(rdyb) against vss) and the operating point is solved once a code.
.control
option keepopinfo
set filetype=binary
let vdd_corner = @vdd[dc]
alterparam vdd=3.3
alterparam m1=0
alterparam m2=1
alterparam m3=0
alterparam mo=1
alterparam pd0=0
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
let code = trim_code
alterparam code=$&code
alterparam vdd=$&vdd_corner
print code
.endc
